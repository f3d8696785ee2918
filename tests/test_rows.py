import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from ixrowdecks import kitdrc, rows, stick
from ixrowdecks.kitdrc import KitDrcError
from ixrowdecks.rows import RowsError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "ixrow33.json"
CASES = ROOT / "tests" / "cases" / "rows"
CELLS = ["INV_X1", "TAP", "TIEHI", "TIELO", "CFGLAT", "RMUX2", "BUF_X2", "FILL1", "FILL2"]
CLEAN = ["r1_tap_stack", "mixed", "config", "fill"]


@pytest.fixture(scope="module")
def table():
    return stick.load_table(TABLE)


@pytest.fixture(scope="module")
def cells(table, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    for name in CELLS:
        stick.build(table, ROOT / "sticks" / f"{name}.stick", folder)
    return folder


def overlapping_pair(cells, folder):
    source = db.Layout()
    source.read(str(cells / "INV_X1.gds"))
    layout = db.Layout()
    layout.dbu = 0.001
    inverter = layout.create_cell("INV_X1")
    inverter.copy_tree(source.cell("INV_X1"))
    top = layout.create_cell("overlap")
    top.insert(db.CellInstArray(inverter.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(inverter.cell_index(), db.Trans(700, 0)))
    out = folder / "overlap.gds"
    layout.write(str(out))
    return out


def checked(gds, top, run_dir):
    try:
        return kitdrc.run(gds, top, run_dir), None
    except KitDrcError as error:
        return None, error


def findings(run_dir):
    lines = []
    for report in sorted(Path(run_dir).glob("*.lyrdb")):
        for rule, weight, values in kitdrc.parse_report(report):
            lines.append(f"{rule} x{weight}: {'; '.join(values)}")
    return "\n".join(lines)


def edge_pair(cells, folder, clearance):
    """two inverters with Metal1 stubs the given distance inside their shared side"""
    source = db.Layout()
    source.read(str(cells / "INV_X1.gds"))
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(8, 0)
    top = layout.create_cell(f"edge_{clearance}")
    for name, offset, stub in (("P", 0, db.Box(985, 2500, 1440 - clearance, 2750)),
                               ("Q", 1440, db.Box(clearance, 2500, 500, 2750))):
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell("INV_X1"))
        cell.shapes(metal).insert(stub)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset, 0)))
    out = folder / f"{top.name}.gds"
    layout.write(str(out))
    return out, top.name


# kit DRC, one run folder per layout, all runs at once

@pytest.fixture(scope="module")
def drc(table, cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rows")
    jobs = {name: (rows.build(table, CASES / f"{name}.rows", cells, folder), name) for name in CLEAN}
    jobs["overlap"] = (overlapping_pair(cells, folder), "overlap")
    jobs["edge_50"] = edge_pair(cells, folder, 50)
    jobs["edge_90"] = edge_pair(cells, folder, 90)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(checked, gds, top, folder / f"drc_{name}")
                   for name, (gds, top) in jobs.items()}
        return {name: (future.result(), folder / f"drc_{name}") for name, future in futures.items()}


@pytest.mark.parametrize("name", CLEAN)
def test_rows_pass_kit_drc(drc, name):
    (totals, error), run_dir = drc[name]
    assert error is None, str(error)
    assert totals == {}, findings(run_dir)


def test_overlapping_cells_are_reported(drc):
    (totals, error), run_dir = drc["overlap"]
    assert error is None, str(error)
    assert totals
    assert sum(totals.values()) >= 1


def test_side_clearance_of_the_table_is_needed(drc, table):
    # metal 0.05 um inside both sides of an abutment is clean in each cell and fails M1.b in the pair
    assert round(table["edges"]["Metal1.drawing"] * 1000) == 90
    (totals, error), run_dir = drc["edge_50"]
    assert error is None, str(error)
    assert set(totals) == {"M1.b", "LU.a", "LU.b"}, findings(run_dir)
    (totals, error), run_dir = drc["edge_90"]
    assert error is None, str(error)
    assert set(totals) == {"LU.a", "LU.b"}, findings(run_dir)


# kit DRC refusals

def test_missing_gds_raises(tmp_path):
    with pytest.raises(KitDrcError, match="no layout"):
        kitdrc.run(tmp_path / "absent.gds", "absent", tmp_path / "run")


def test_missing_runner_raises(cells, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitDrcError, match="no kit DRC runner"):
        kitdrc.run(cells / "TAP.gds", "TAP", tmp_path / "run")


def test_used_run_folder_raises(cells, tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.lyrdb").write_text("")
    with pytest.raises(KitDrcError, match="not empty"):
        kitdrc.run(cells / "TAP.gds", "TAP", tmp_path / "run")


def test_garbled_report_raises():
    with pytest.raises(KitDrcError, match="not a report database"):
        kitdrc.parse_report(CASES / "garbled.lyrdb")


def test_report_counts_by_rule(tmp_path):
    report = tmp_path / "one.lyrdb"
    report.write_text(
        "<report-database><items>"
        "<item><category>'LU.b'</category><multiplicity>1</multiplicity>"
        "<values><value>box: (0,0;1,1)</value></values></item>"
        "<item><category>'pSD.b'</category><multiplicity>2</multiplicity></item>"
        "</items></report-database>")
    assert kitdrc.count(kitdrc.parse_report(report)) == {"LU.b": 1, "pSD.b": 2}


def test_report_without_category_raises(tmp_path):
    report = tmp_path / "bare.lyrdb"
    report.write_text("<report-database><items><item><cell>TAP</cell></item></items></report-database>")
    with pytest.raises(KitDrcError, match="no category"):
        kitdrc.parse_report(report)


PASS_LOG = """\
x | INFO    | Completed running Sg13g2_maximal checks.
x | INFO    | ===========
x | INFO    | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅
x | INFO    | Total DRC Run time: 13.88 seconds
"""

FAIL_LOG = """\
x | ERROR   | ===========
x | ERROR   | ❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌
x | ERROR   | Violated rules are : {'M1.b'}
x | INFO    | Total DRC Run time: 14.49 seconds
"""


def test_judge_accepts_both_verdicts():
    kitdrc.judge(0, PASS_LOG, {})
    kitdrc.judge(1, FAIL_LOG, {"M1.b": 1})


@pytest.mark.parametrize("returncode, log, totals, message", [
    (1, "x | INFO    | Running IHP-SG13G2 main checks\n", {}, "stopped before the end"),
    (0, PASS_LOG, {"M1.b": 1}, "passed with exit 0 and 1 markers"),
    (1, PASS_LOG, {}, "passed with exit 1"),
    (1, FAIL_LOG, {}, "failed with exit 1 and 0 markers"),
    (0, PASS_LOG.replace("Total", "x | ERROR   | main generated an exception: boom\nTotal"), {},
     "main generated an exception"),
    (0, PASS_LOG + FAIL_LOG, {}, "no single verdict"),
])
def test_judge_refuses(returncode, log, totals, message):
    with pytest.raises(KitDrcError, match=message):
        kitdrc.judge(returncode, log, totals)


# rows builder

def test_rows_flip_odd_rows(table, cells, tmp_path):
    out = rows.build(table, CASES / "mixed.rows", cells, tmp_path)
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("mixed")
    placed = sorted((inst.trans.disp.y, inst.trans.disp.x, inst.trans.is_mirror(), inst.cell.name)
                    for inst in top.each_inst())
    assert len(placed) == 12
    assert placed[0] == (0, 0, False, "TAP")
    assert (10080, 2880, True, "TAP") in placed
    assert (10080, 4320, False, "TAP") in placed


@pytest.mark.parametrize("case, message", [
    ("garbled.rows", "garbled.rows:2: 'TIEHI,TIELO' is not a cell name"),
    ("unknown_cell.rows", "unknown cell INV_X9"),
    ("empty.rows", "no rows"),
])
def test_bad_rows_file_refused(table, cells, tmp_path, case, message):
    with pytest.raises(RowsError, match=message):
        rows.build(table, CASES / case, cells, tmp_path)


def test_cli_refuses_garbled_rows(cells, tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "ixrowdecks.rows", "--rules", str(TABLE), "--gds", str(cells),
         "--out", str(tmp_path), str(CASES / "garbled.rows")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not a cell name" in result.stderr
    assert not (tmp_path / "garbled.gds").exists()


def cell_copy(cells, folder, name, boxes, top_name=None):
    source = db.Layout()
    source.read(str(cells / "TAP.gds"))
    cell = source.cell("TAP")
    boundary = source.find_layer(189, 4)
    cell.shapes(boundary).clear()
    for box in boxes:
        cell.shapes(boundary).insert(box)
    cell.name = top_name or name
    source.write(str(folder / f"{name}.gds"))


@pytest.mark.parametrize("boxes, top_name, message", [
    ([], None, "0 prBoundary shapes"),
    ([db.Box(0, 0, 1440, 5040), db.Box(0, 0, 1440, 5040)], None, "2 prBoundary shapes"),
    ([db.Box(0, 0, 1440, 5045)], None, "5.045 um high"),
    ([db.Box(0, 0, 1440, 5040)], "OTHER", "no top cell TAP"),
])
def test_bad_cell_gds_refused(table, cells, tmp_path, boxes, top_name, message):
    folder = tmp_path / "gds"
    folder.mkdir()
    cell_copy(cells, folder, "TAP", boxes, top_name)
    (tmp_path / "one.rows").write_text("TAP\n")
    with pytest.raises(RowsError, match=message):
        rows.build(table, tmp_path / "one.rows", folder, tmp_path)
