import importlib.util
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TILE = ROOT / "tile"
NETLIST = TILE / "tile.v"
BENCH = TILE / "tile_tb.v"
GENERATOR = TILE / "make_tile.py"
MODELS = ROOT / "views" / "verilog" / "ixrow33.v"
CONFIG = ROOT / "signoff" / "ixrow33.toml"
CELLS = ROOT / "cells" / "ixrow33.json"
CASES = ROOT / "tests" / "cases" / "tile"

INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\);\s*$")
CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def configured():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def functions():
    return json.loads(CELLS.read_text())


def generator():
    spec = importlib.util.spec_from_file_location("make_tile", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def make_tile(config, cells, out):
    return subprocess.run([sys.executable, str(GENERATOR), "--config", str(config), "--cells", str(cells),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def instances(text):
    found = []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) != "module":
            found.append((match.group(1), match.group(2), dict(CONNECTION.findall(match.group(3)))))
    return found


def simulate(netlist, folder):
    binary = folder / "tile_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(binary), str(MODELS), str(netlist),
                            str(BENCH)], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    assert not (build.stdout + build.stderr).strip(), f"iverilog warned:\n{build.stdout}{build.stderr}"
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not run.stderr.strip(), run.stderr
    lines = [line.strip() for line in run.stdout.splitlines() if line.strip()]
    assert lines, "the testbench printed nothing"
    return lines[-1], run.stdout


# simulation

def test_tile_passes_its_testbench(tmp_path):
    verdict, output = simulate(NETLIST, tmp_path)
    assert verdict == "PASS", output
    assert "mismatch" not in output


def test_inverted_write_enable_is_caught(tmp_path):
    # R6: one inversion on the write-enable path leaves the latches transparent while CFG_WE is low
    text = NETLIST.read_text()
    stage = re.compile(r"^(\s*)BUF_X2(\s+\w+\s*\(\.A\(we_stage\d+\))", re.M)
    variant, count = stage.subn(r"\1INV_X1\2", text)
    assert count == 1, "no single BUF_X2 stage driven from inside the write-enable path"
    netlist = tmp_path / "tile_inverted_we.v"
    netlist.write_text(variant)
    verdict, output = simulate(netlist, tmp_path)
    assert verdict.startswith("FAIL: "), output
    assert "select 1 not written" in output


# netlist structure

def test_every_row_cell_is_instantiated():
    kinds = functions()
    placed = {cell for cell, _, _ in instances(NETLIST.read_text())}
    row_cells = {name for name in configured() if kinds[name]["kind"] != "physical"}
    assert row_cells <= placed, f"not instantiated: {sorted(row_cells - placed)}"
    assert placed <= row_cells, f"not configured row cells: {sorted(placed - row_cells)}"


def test_write_enable_reaches_every_latch_through_two_buffers():
    kinds = functions()
    placed = instances(NETLIST.read_text())
    drivers = {}
    for cell, name, pins in placed:
        for pin in kinds[cell]["outputs"]:
            drivers[pins[pin]] = (cell, pins)
    latches = [(cell, pins) for cell, _, pins in placed if kinds[cell]["kind"] == "latch"]
    assert latches
    for cell, pins in latches:
        net, inversions, stages = pins[kinds[cell]["latch"]["enable"]], 0, 0
        while net != "CFG_WE":
            assert net in drivers, f"{cell} enable net {net} has no driver"
            driver, driver_pins = drivers[net]
            (source,) = kinds[driver]["inputs"]
            inversions += kinds[driver]["outputs"]["Y"] == f"!{source}"
            stages += 1
            net = driver_pins[source]
        assert stages == 2
        assert inversions % 2 == 0


def test_ports_are_driven_and_used():
    kinds = functions()
    text = NETLIST.read_text()
    placed = instances(text)
    driven, read = set(), set()
    for cell, _, pins in placed:
        for pin, net in pins.items():
            (driven if pin in kinds[cell]["outputs"] else read).add(net)
    for bit in range(4):
        assert f"OUT[{bit}]" in driven
        assert f"IN[{bit}]" in read
        assert f"SEL[{bit}]" in read
    assert {"Q_SPARE", "CONST_OUT"} <= driven
    assert {"CFG_WE", "D_SPARE"} <= read
    counts = {}
    for cell, _, _ in placed:
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == {"BUF_X2": 2, "RMUX2": 5, "INV_X1": 8, "TIEHI": 1, "TIELO": 1, "CFGLAT": 1}


def test_committed_netlist_is_current(tmp_path):
    out = tmp_path / "tile.v"
    result = make_tile(CONFIG, CELLS, out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == NETLIST.read_text()
    assert NETLIST.read_text().splitlines()[0].startswith("// generated by tile/make_tile.py")


# refusals

@pytest.mark.parametrize("config, cells, message", [
    (CASES / "no_role.toml", CASES / "no_role.json", "XGATE: no role in the tile"),
    (CASES / "no_role.toml", CELLS, "XGATE: configured but not in the cell functions"),
    (CASES / "garbled.toml", CELLS, "not TOML"),
    (CASES / "absent.toml", CELLS, "absent.toml"),
    (CONFIG, CASES / "absent.json", "absent.json"),
])
def test_generator_refuses(tmp_path, config, cells, message):
    out = tmp_path / "tile.v"
    result = make_tile(config, cells, out)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("stages", [["BUF_X2", "INV_X1"], ["INV_X1", "BUF_X2"]])
def test_generator_refuses_an_inverting_enable_path(stages):
    module = generator()
    netlist = module.Netlist(functions())
    with pytest.raises(module.TileError, match="inverts CFG_WE"):
        module.build_enable(netlist, stages)


def test_generator_refuses_a_missing_role():
    module = generator()
    cells = [name for name in configured() if name != "CFGLAT"]
    with pytest.raises(module.TileError, match="no configured cell has the spare_latch role"):
        module.build(cells, functions())
