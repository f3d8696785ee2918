import argparse
import math
import os
import re
import sys
from pathlib import Path

# the project's package is not installed in the venv, so it is found from the root
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ixrowdecks.liberty import CONSTRAINT_TABLES, LibertyError
from ixrowdecks.verilog import Library, VerilogError, _pins

TIME_UNITS = {"1ns": 1e3, "1ps": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    sys.exit(f"table_shortfall: {message}")


def figure_from_log(log, name):
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {log} ({error})")
    lines = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not lines:
        fail(f"{log} has no line '{name} = number'")
    if len(set(lines)) > 1:
        fail(f"{log} gives {name} {len(lines)} different values")
    if not re.fullmatch(NUMBER, lines[0]) or not math.isfinite(float(lines[0])):
        fail(f"{log}: {name} = {lines[0]} is not a finite number")
    return float(lines[0])


def corner_library(folder, corner):
    found = sorted(Path(folder).glob(f"ixrow33_{corner}_*.lib"))
    if len(found) != 1:
        fail(f"{len(found)} files match {folder}/ixrow33_{corner}_*.lib, where exactly one must")
    return found[0]


def only(groups, what):
    if len(groups) != 1:
        fail(f"{len(groups)} {what}, where exactly one must be")
    return groups[0]


def position(index, value, axis):
    matches = [i for i, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-9, abs_tol=1e-12)]
    if not matches:
        fail(f"{value:g} is not a point of {axis} ({', '.join(f'{entry:g}' for entry in index)})")
    return matches[0]


def table_value_ps(path, args):
    library = Library(path)
    unit = library.group.attributes.get("time_unit")
    if unit not in TIME_UNITS:
        fail(f"{path}: time_unit {unit!r} is neither 1ns nor 1ps")

    cell = only([group for group in library.group.children("cell") if group.args == [args.cell]],
                f"cells {args.cell} in {path}")
    pins = _pins(library, cell)
    if args.pin not in pins:
        fail(f"{path}: {args.cell} has no pin {args.pin}")
    timing = only([group for group in pins[args.pin].children("timing")
                   if group.attributes.get("related_pin") == args.related_pin
                   and group.attributes.get("timing_type") == args.timing_type],
                  f"{args.timing_type} timing groups of {args.cell} {args.pin} related to {args.related_pin}")
    table = library.table(only(timing.children(args.table), f"{args.table} tables in that timing group"))
    if len(table.indexes) != 2:
        fail(f"{path}: the {args.table} table of {args.cell} {args.pin} has {len(table.indexes)} axes, not two")

    row = position(table.indexes[0], args.index_1, f"index_1 ({table.variables[0]})")
    column = position(table.indexes[1], args.index_2, f"index_2 ({table.variables[1]})")
    return table.values[row][column] * TIME_UNITS[unit]


def main(argv=None):
    parser = argparse.ArgumentParser(description="shortfall of a Liberty constraint against a bench's need")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pin", required=True)
    parser.add_argument("--related-pin", required=True)
    parser.add_argument("--timing-type", required=True)
    parser.add_argument("--table", required=True, choices=CONSTRAINT_TABLES)
    parser.add_argument("--index-1", required=True, type=float)
    parser.add_argument("--index-2", required=True, type=float)
    parser.add_argument("--figure", required=True, help="the need in ps, as the deck prints it")
    parser.add_argument("--share", action="store_true", help="give the shortfall as a share of the need")
    parser.add_argument("--lib-dir", default="views/lib")
    args = parser.parse_args(argv)

    # signoff starts a post script in the project's root, and the library folder is relative to it
    if Path.cwd().resolve() != ROOT:
        fail(f"must start in the project's root {ROOT}, not in {Path.cwd()}")
    if not args.figure.endswith("_ps"):
        fail(f"{args.figure} is not a figure in ps")
    folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        fail("SIGNOFF_DIR and SIGNOFF_CORNER must both be set")

    need = figure_from_log(Path(folder) / "run.log", args.figure)
    path = corner_library(args.lib_dir, corner)
    try:
        table = table_value_ps(path, args)
    except (LibertyError, VerilogError) as error:
        fail(str(error))

    if args.share and need <= 0:
        fail(f"{args.figure} = {need:g} leaves no share to take")

    base = args.figure[:-len("_ps")]
    print(f"{base}_table_ps = {table:.6g}")
    if args.share:
        print(f"{base}_short_frac = {(need - table) / need:.6g}")
    else:
        print(f"{base}_short_ps = {need - table:.6g}")


if __name__ == "__main__":
    main()
