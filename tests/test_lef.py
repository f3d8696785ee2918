import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ixrowdecks import lef

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "ixrow33.json"
LAYERS = lef.load_rules(RULES)["layers"]

INV_SPICE = """* INV_X1
.subckt INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=1.5u l=0.45u
.ends INV_X1
"""


def supply_spice(name):
    return f"* {name}\n.subckt {name} VDD VSS\n*.PININFO VDD:B VSS:B\n.ends {name}\n"


def rails(width):
    return {
        "prBoundary.boundary": [db.Box(0, 0, width, 5040)],
        "Metal1.drawing": [db.Box(0, -240, width, 240), db.Box(0, 4800, width, 5280)],
        "Metal1.pin": [db.Box(0, -240, width, 240), db.Box(0, 4800, width, 5280)],
        "labels": [("VSS", width // 2, 0), ("VDD", width // 2, 5040)],
    }


def inverter():
    cell = rails(1440)
    cell["Activ.drawing"] = [db.Box(100, 300, 1340, 1300), db.Box(100, 3000, 1340, 4500)]
    cell["GatPoly.drawing"] = [db.Box(495, 180, 945, 4620)]
    cell["Cont.drawing"] = [
        db.Box(220, 500, 380, 660),
        db.Box(220, 3800, 380, 3960),
        db.Box(1060, 700, 1220, 860),
        db.Box(1060, 3500, 1220, 3660),
        db.Box(640, 2120, 800, 2280),
    ]

    # source straps, input pad, output strap with a stub
    cell["Metal1.drawing"] += [
        db.Box(200, 0, 400, 1000),
        db.Box(200, 3300, 400, 5040),
        db.Box(560, 1960, 880, 2440),
        db.Box(1040, 500, 1240, 4300),
        db.Box(1040, 2000, 1400, 2300),
    ]
    cell["Metal1.pin"] += [
        db.Box(560, 1960, 880, 2440),
        db.Box(1040, 500, 1240, 2300),
        db.Box(1240, 2000, 1400, 2300),
        db.Box(1040, 3300, 1240, 4300),
    ]
    cell["labels"] += [("A", 720, 2200), ("Y", 1140, 1000)]
    return cell


def write_gds(path, name, cell, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    for layer, shapes in cell.items():
        if layer == "labels":
            continue
        index = layout.layer(*LAYERS[layer])
        for shape in shapes:
            top.shapes(index).insert(shape)
    text_index = layout.layer(*LAYERS["Metal1.text"])
    for text, x, y in cell["labels"]:
        top.shapes(text_index).insert(db.Text(text, db.Trans(db.Vector(x, y))))
    layout.write(str(path))


def make_library(tmp_path, cells, spices):
    gds_dir = tmp_path / "gds"
    spice_dir = tmp_path / "spice"
    gds_dir.mkdir()
    spice_dir.mkdir()
    paths = []
    for name, cell in cells.items():
        write_gds(gds_dir / f"{name}.gds", name, cell)
        paths.append(gds_dir / f"{name}.gds")
    for name, text in spices.items():
        (spice_dir / f"{name}.spice").write_text(text)
    return paths, spice_dir


def run(tmp_path, paths, spice_dir, capsys):
    out = tmp_path / "out" / "lib.lef"
    code = lef.main(["--rules", str(RULES), "--spice", str(spice_dir), "--out", str(out)]
                    + [str(path) for path in paths])
    error = capsys.readouterr().err
    return code, out.read_text() if out.exists() else None, error


def macro_text(text, name):
    start = text.index(f"MACRO {name}\n")
    end = text.index(f"END {name}\n", start)
    return text[start:end + len(f"END {name}\n")]


# inverter abstract

INV_MACRO = """MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_X1 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ixrow33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.560 1.960 0.880 2.440 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.987500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.040 0.500 1.240 2.000 ;
        RECT 1.040 2.000 1.400 2.300 ;
        RECT 1.040 3.300 1.240 4.300 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.440 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.240 0.400 1.000 ;
      RECT 0.200 3.300 0.400 4.800 ;
      RECT 1.040 2.300 1.240 3.300 ;
  END
END INV_X1
"""


def test_inverter_macro(tmp_path, capsys):
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": INV_SPICE})
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code == 0, error

    # gate 0.45 x 1.0 + 0.45 x 1.5, drain 0.395 x (1.0 + 1.5)
    assert "ANTENNAGATEAREA 1.125000 " in text
    assert "ANTENNADIFFAREA 0.987500 " in text
    assert macro_text(text, "INV_X1") == INV_MACRO


def test_header_and_site(tmp_path, capsys):
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": INV_SPICE})
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code == 0, error
    lines = text.splitlines()
    assert lines[0].startswith("# generated by ixrowdecks/lef.py")
    assert lines[1:4] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n" in text
    assert ("SITE ixrow33_site\n  CLASS CORE ;\n  SYMMETRY X ;\n  SIZE 0.480 BY 5.040 ;\n"
            "END ixrow33_site\n") in text
    assert text.endswith("END LIBRARY\n")


def test_classes_and_order(tmp_path, capsys):
    cells = {"TAP": rails(960), "INV_X1": inverter(), "FILL1": rails(480)}
    spices = {"TAP": supply_spice("TAP"), "INV_X1": INV_SPICE, "FILL1": supply_spice("FILL1")}
    paths, spice_dir = make_library(tmp_path, cells, spices)
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code == 0, error

    macros = [line.split()[1] for line in text.splitlines() if line.startswith("MACRO ")]
    assert macros == ["FILL1", "INV_X1", "TAP"]
    assert "  CLASS CORE SPACER ;\n" in macro_text(text, "FILL1")
    assert "  CLASS CORE WELLTAP ;\n" in macro_text(text, "TAP")
    assert "  SIZE 0.960 BY 5.040 ;\n" in macro_text(text, "TAP")
    assert "OBS" not in macro_text(text, "FILL1")

    # same text whatever the order on the command line
    again = tmp_path / "again"
    again.mkdir()
    code, second, error = run(again, list(reversed(paths)), spice_dir, capsys)
    assert code == 0, error
    assert second == text


def test_label_on_pin_edge_is_inside(tmp_path, capsys):
    cell = inverter()
    cell["labels"][-1] = ("Y", 1140, 2300)
    paths, spice_dir = make_library(tmp_path, {"INV_X1": cell}, {"INV_X1": INV_SPICE})
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code == 0, error
    assert macro_text(text, "INV_X1") == INV_MACRO


def test_command_line(tmp_path):
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": INV_SPICE})
    out = tmp_path / "cli.lef"
    command = [sys.executable, "-m", "ixrowdecks.lef", "--rules", str(RULES), "--spice", str(spice_dir),
               "--out", str(out), str(paths[0])]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "MACRO INV_X1" in out.read_text()

    result = subprocess.run(command[:-1] + [str(tmp_path / "gds" / "INV_X4.gds")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "INV_X4" in result.stderr


# refusals

def replace(layer, index, shape):
    def change(cell):
        cell[layer][index] = shape
    return change


def add(layer, *shapes):
    def change(cell):
        cell[layer] += list(shapes)
    return change


def drop(layer):
    def change(cell):
        cell[layer] = []
    return change


def relabel(index, label):
    def change(cell):
        cell["labels"][index] = label
    return change


def split_pin(cell):
    cell["Metal1.drawing"].append(db.Box(60, 1500, 160, 2000))
    cell["Metal1.pin"].append(db.Box(60, 1500, 160, 2000))
    cell["labels"].append(("A", 110, 1700))


def drop_drain_contacts(cell):
    del cell["Cont.drawing"][2:4]


LAYOUT_FAULTS = {
    "no prBoundary": (drop("prBoundary.boundary"), "0 prBoundary shapes"),
    "two prBoundary": (add("prBoundary.boundary", db.Box(0, 0, 480, 5040)), "2 prBoundary shapes"),
    "prBoundary not a rectangle": (replace("prBoundary.boundary", 0, db.Polygon(
        [db.Point(0, 0), db.Point(1440, 0), db.Point(1440, 5040), db.Point(480, 5040),
         db.Point(480, 2520), db.Point(0, 2520)])), "not a rectangle"),
    "prBoundary off origin": (replace("prBoundary.boundary", 0, db.Box(1, 0, 1441, 5040)),
                              "not at the origin"),
    "width one dbu past": (replace("prBoundary.boundary", 0, db.Box(0, 0, 1441, 5040)),
                           "not a multiple of the 0.480 um site"),
    "width one dbu short": (replace("prBoundary.boundary", 0, db.Box(0, 0, 1439, 5040)),
                            "not a multiple of the 0.480 um site"),
    "height one dbu past": (replace("prBoundary.boundary", 0, db.Box(0, 0, 1440, 5041)),
                            "height 5.041 um is not the row height"),
    "height one dbu short": (replace("prBoundary.boundary", 0, db.Box(0, 0, 1440, 5039)),
                             "height 5.039 um is not the row height"),
    "pin shape without label": (add("Metal1.pin", db.Box(300, 1500, 400, 1600)),
                                "pin shape at (0.300, 1.500) has no label"),
    "label just outside pin": (relabel(-1, ("Y", 1140, 2301)), "label Y at (1.140, 2.301) lies outside"),
    "label on no metal": (relabel(-1, ("Y", 100, 2000)), "label Y at (0.100, 2.000) lies outside"),
    "pins shorted": (add("Metal1.drawing", db.Box(880, 2100, 1040, 2200)), "pins A, Y are shorted"),
    "pin split": (split_pin, "pin A is split"),
    "pin not Manhattan": (add("Metal1.pin", db.Polygon(
        [db.Point(560, 2440), db.Point(880, 2440), db.Point(720, 2600)])), "pin A is not Manhattan"),
    "input without gate": (replace("Cont.drawing", 4, db.Box(1800, 2120, 1960, 2280)),
                           "input A reaches no gate and no diffusion"),
    "output without diffusion": (drop_drain_contacts,
                                 "output Y reaches no diffusion"),
}


@pytest.mark.parametrize("fault", sorted(LAYOUT_FAULTS))
def test_layout_refused(tmp_path, capsys, fault):
    change, message = LAYOUT_FAULTS[fault]
    cell = inverter()
    change(cell)
    paths, spice_dir = make_library(tmp_path, {"INV_X1": cell}, {"INV_X1": INV_SPICE})
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code != 0
    assert text is None
    assert message in error


SPICE_FAULTS = {
    "PININFO pin without shape": (INV_SPICE.replace("VDD:B", "B:I VDD:B"), "pin B of PININFO has no pin shape"),
    "pin shape missing from PININFO": (INV_SPICE.replace(" Y:O", ""), "pin shape Y is not in PININFO"),
    "no PININFO": (INV_SPICE.replace("*.PININFO A:I Y:O VDD:B VSS:B\n", ""), "has no *.PININFO line"),
    "unknown direction": (INV_SPICE.replace("A:I", "A:X"), "cannot read PININFO entry 'A:X'"),
    "entry without direction": (INV_SPICE.replace("A:I", "A"), "cannot read PININFO entry 'A'"),
    "pin listed twice": (INV_SPICE.replace("Y:O", "Y:O A:I"), "pin A listed twice"),
    "other subckt": (INV_SPICE.replace("INV_X1", "INV_X4"), "no .subckt INV_X1"),
    "PININFO of another subckt": (supply_spice("TAP") + INV_SPICE.replace(
        "*.PININFO A:I Y:O VDD:B VSS:B\n", ""), "has no *.PININFO line"),
}


@pytest.mark.parametrize("fault", sorted(SPICE_FAULTS))
def test_spice_refused(tmp_path, capsys, fault):
    spice, message = SPICE_FAULTS[fault]
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": spice})
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code != 0
    assert text is None
    assert message in error


def test_missing_spice_view(tmp_path, capsys):
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {})
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code != 0 and text is None
    assert "INV_X1: no spice view" in error


def test_missing_gds(tmp_path, capsys):
    paths, spice_dir = make_library(tmp_path, {}, {"INV_X1": INV_SPICE})
    code, text, error = run(tmp_path, [tmp_path / "gds" / "INV_X1.gds"], spice_dir, capsys)
    assert code != 0 and text is None
    assert "INV_X1.gds: no such file" in error


def test_garbled_gds(tmp_path, capsys):
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": INV_SPICE})
    paths[0].write_bytes(b"not a stream file\n" * 8)
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code != 0 and text is None
    assert "cannot read GDS" in error


def test_gds_without_its_cell(tmp_path, capsys):
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": INV_SPICE})
    write_gds(paths[0], "OTHER", inverter())
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code != 0 and text is None
    assert "no cell named INV_X1" in error


def test_wrong_database_unit(tmp_path, capsys):
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": INV_SPICE})
    write_gds(paths[0], "INV_X1", inverter(), dbu=0.0005)
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code != 0 and text is None
    assert "database unit 0.0005 um" in error


def test_cell_given_twice(tmp_path, capsys):
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": INV_SPICE})
    code, text, error = run(tmp_path, paths + paths, spice_dir, capsys)
    assert code != 0 and text is None
    assert "cell INV_X1 given more than once" in error


def test_one_bad_cell_writes_nothing(tmp_path, capsys):
    broken = rails(480)
    broken["prBoundary.boundary"] = []
    cells = {"INV_X1": inverter(), "FILL1": broken}
    spices = {"INV_X1": INV_SPICE, "FILL1": supply_spice("FILL1")}
    paths, spice_dir = make_library(tmp_path, cells, spices)
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code != 0 and text is None
    assert "FILL1: 0 prBoundary shapes" in error


@pytest.mark.parametrize("table", [None, "{\"row\": ", "{}"])
def test_bad_rules(tmp_path, capsys, table):
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": INV_SPICE})
    rules = tmp_path / "table.json"
    if table is not None:
        rules.write_text(table)
    out = tmp_path / "lib.lef"
    code = lef.main(["--rules", str(rules), "--spice", str(spice_dir), "--out", str(out), str(paths[0])])
    assert code != 0
    assert not out.exists()
    assert "table.json" in capsys.readouterr().err


def test_lef_reads_back_as_drawn(tmp_path, capsys):
    cell = inverter()
    paths, spice_dir = make_library(tmp_path, {"INV_X1": cell}, {"INV_X1": INV_SPICE})
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code == 0, error

    layout = db.Layout()
    layout.read(str(tmp_path / "out" / "lib.lef"))
    macro = layout.cell("INV_X1")
    shapes = {}
    for index in layout.layer_indexes():
        shapes[layout.get_info(index).name] = db.Region(macro.shapes(index))

    pins = db.Region(cell["Metal1.pin"])
    obstruction = db.Region(cell["Metal1.drawing"]) - pins
    assert (shapes["Metal1.PIN"] ^ pins).is_empty()
    assert (shapes["Metal1.OBS"] ^ obstruction).is_empty()
    assert shapes["OUTLINE"].bbox() == db.Box(0, 0, 1440, 5040)


def test_inout_signal(tmp_path, capsys):
    spice = INV_SPICE.replace("Y:O", "Y:B")
    paths, spice_dir = make_library(tmp_path, {"INV_X1": inverter()}, {"INV_X1": spice})
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code == 0, error
    assert ("  PIN Y\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n"
            "    ANTENNADIFFAREA 0.987500 LAYER Metal1 ;\n    PORT\n") in text


def test_metal2_strap_is_an_obstruction_and_a_conductor(tmp_path, capsys):
    # the output reaches its upper diffusion only through a Metal2 strap
    cell = inverter()
    cell["Metal1.drawing"] = [box for box in cell["Metal1.drawing"] if box != db.Box(1040, 500, 1240, 4300)]
    cell["Metal1.drawing"] += [db.Box(1040, 500, 1240, 2300), db.Box(1040, 3300, 1240, 4300)]
    cell["Metal1.pin"] = [box for box in cell["Metal1.pin"] if box != db.Box(1040, 3300, 1240, 4300)]
    cell["Metal1.drawing"] += [db.Box(995, 1455, 1285, 1665)]
    cell["Via1.drawing"] = [db.Box(1045, 1465, 1235, 1655), db.Box(1045, 3705, 1235, 3895)]
    cell["Metal2.drawing"] = [db.Box(1040, 1415, 1240, 3945)]
    paths, spice_dir = make_library(tmp_path, {"INV_X1": cell}, {"INV_X1": INV_SPICE})
    code, text, error = run(tmp_path, paths, spice_dir, capsys)
    assert code == 0, error
    macro = macro_text(text, "INV_X1")
    assert "    LAYER Metal2 ;\n      RECT 1.040 1.415 1.240 3.945 ;\n" in macro
    assert "      RECT 1.040 3.300 1.240 4.300 ;\n" in macro
    # both diffusions count for the output, 0.395 um by 1.0 and 1.5 um
    assert "ANTENNADIFFAREA 0.987500 LAYER Metal1 ;" in macro
