"""The kit's own KLayout DRC (run_drc.py) on one GDS, with its findings counted by rule."""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

RUNNER = Path("libs.tech/klayout/tech/drc/run_drc.py")
DEFAULT_PYTHON = "/opt/eda/bin/python3"
DEFAULT_PDK_ROOT = "/opt/pdk"
TIME_LIMIT = 1800

PASSED = "KLayout DRC Check Passed"
FAILED = "KLayout DRC Check Failed: Violations were detected"
FINISHED = "Total DRC Run time"


class KitDrcError(Exception):
    pass


def runner_path(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    return Path(root) / "ihp-sg13g2" / RUNNER


def parse_report(path):
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as error:
        raise KitDrcError(f"{path}: not a report database ({error})")
    if root.tag != "report-database":
        raise KitDrcError(f"{path}: root element is <{root.tag}>, expected <report-database>")
    items = root.find("items")
    if items is None:
        raise KitDrcError(f"{path}: no <items>")

    markers = []
    for number, item in enumerate(items.findall("item"), 1):
        category = item.findtext("category")
        if not category or not category.strip():
            raise KitDrcError(f"{path}: item {number} has no category")
        multiplicity = item.findtext("multiplicity") or "1"
        try:
            weight = int(multiplicity)
        except ValueError:
            raise KitDrcError(f"{path}: item {number} has multiplicity '{multiplicity}'")
        if weight < 1:
            raise KitDrcError(f"{path}: item {number} has multiplicity {weight}")
        rule = category.strip().replace("'", "")
        values = [value.text or "" for value in item.iter("value")]
        markers.append((rule, weight, values))
    return markers


def count(markers):
    totals = Counter()
    for rule, weight, _ in markers:
        totals[rule] += weight
    return dict(totals)


def judge(returncode, log_text, totals):
    # run_drc.py exits 1 on findings as well as on a crash, and in its parallel mode
    # it logs a failed table and carries on, so the verdict comes from the log.
    lines = log_text.splitlines()
    if not any(FINISHED in line for line in lines):
        raise KitDrcError(f"runner stopped before the end of its run (exit {returncode})")
    for line in lines:
        if "| ERROR" in line and not known_error(line):
            raise KitDrcError(f"runner logged an error: {line.split('|', 2)[-1].strip()}")

    passed = any(PASSED in line for line in lines)
    failed = any(FAILED in line for line in lines)
    if passed == failed:
        raise KitDrcError(f"runner log gives no single verdict (exit {returncode})")
    if passed and (returncode != 0 or totals):
        raise KitDrcError(f"runner passed with exit {returncode} and {sum(totals.values())} markers")
    if failed and (returncode != 1 or not totals):
        raise KitDrcError(f"runner failed with exit {returncode} and {sum(totals.values())} markers")


def known_error(line):
    message = line.split("|", 2)[-1].strip()
    return (not message.strip("=")) or FAILED in message or message.startswith("Violated rules are")


def check_table_logs(run_dir, stem, top):
    logs = sorted(run_dir.glob(f"{stem}_{top}_*.log"))
    if not logs:
        raise KitDrcError(f"{run_dir}: no rule deck log")
    for log in logs:
        text = log.read_text(errors="replace")
        if "completed in" not in text:
            raise KitDrcError(f"{log}: rule deck did not complete")


def run(gds, top, run_dir, time_limit=TIME_LIMIT):
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    python = os.environ.get("PYTHON_EXE") or DEFAULT_PYTHON
    runner = runner_path()
    if not Path(python).is_file():
        raise KitDrcError(f"no Python for the kit's DRC at {python}")
    if not runner.is_file():
        raise KitDrcError(f"no kit DRC runner at {runner}")
    if not gds.is_file():
        raise KitDrcError(f"no layout at {gds}")

    # stale reports would be read as this run's
    if run_dir.exists() and any(run_dir.iterdir()):
        raise KitDrcError(f"{run_dir}: run folder is not empty")
    run_dir.mkdir(parents=True, exist_ok=True)

    command = [python, str(runner), f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={top}",
               "--no_density"]
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=time_limit)
    except subprocess.TimeoutExpired:
        raise KitDrcError(f"kit DRC on {gds.name} did not finish within {time_limit} s")
    except OSError as error:
        raise KitDrcError(f"kit DRC could not start: {error}")
    (run_dir / "runner.out").write_text(result.stdout)

    if "Traceback (most recent call last)" in result.stdout:
        raise KitDrcError(f"kit DRC crashed on {gds.name}, see {run_dir / 'runner.out'}")
    logs = sorted(run_dir.glob("drc_run_*.log"))
    if len(logs) != 1:
        raise KitDrcError(f"{run_dir}: {len(logs)} runner logs, expected one")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise KitDrcError(f"kit DRC wrote no report database in {run_dir}")

    markers = []
    for report in reports:
        markers += parse_report(report)
    totals = count(markers)
    check_table_logs(run_dir, gds.stem, top)
    judge(result.returncode, logs[0].read_text(errors="replace"), totals)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixrowdecks.kitdrc")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        totals = run(args.gds, args.top, args.run_dir)
    except KitDrcError as error:
        print(f"kitdrc: {error}", file=sys.stderr)
        return 2
    for rule in sorted(totals):
        print(f"{rule} {totals[rule]}")
    return 1 if totals else 0


if __name__ == "__main__":
    sys.exit(main())
