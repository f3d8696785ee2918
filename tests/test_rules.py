import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from ixrowdecks import rules
from ixrowdecks.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "rules" / "ixrow33.json"
CASES = ROOT / "tests" / "cases" / "tables"

EXPECTED = {
    "missing_key": "rails.width_um: missing",
    "extra_key": "wells.pwell_top_um: not a key of the schema",
    "duplicate_key_nested": "wells.thick_oxide.grow_um: duplicate key",
    "wrong_type": "row.height_um: expected a number",
    "bool_for_number": "taps.max_distance_um: expected a number",
    "height_below_min": "row.height_um: 0.995 is below the minimum",
    "max_distance_above_max": "taps.max_distance_um: 100.005 is above the maximum",
    "height_off_grid": "row.height_um: 5.041 is off the 0.005 um grid",
    "nan": "rails.width_um: not a finite number",
    "infinity": "taps.max_distance_um: not a finite number",
    "negative_infinity": "wells.nwell_bottom_um: not a finite number",
    "overflow_1e400": "taps.max_distance_um: not a finite number",
    "truncated": "not JSON",
    "empty": "empty file",
    "rails_layer_absent": 'rails.layer: "Metal9.drawing" names no entry of layers',
    "edge_layer_absent": 'edges.Activ.drawn: "Activ.drawn" names no entry of layers',
    "layer_datatype_float": "layers.Metal1.pin[1]: expected an integer",
    "nwell_bottom_above_top": "wells.nwell_bottom_um: 5.7 must be below wells.nwell_top_um",
    "psd_band_reversed": "wells.psd_bands[0]: values must increase",
    "bands_overlap": "bands.n_um[1]: 1.62 must be below bands.p_um[0]",
    "thick_oxide_wrong_string": 'wells.thick_oxide: "thin" is not one of "none"',
    "tapped_with_tap_cell": 'taps.cell: not used when taps.policy is "tapped"',
    "tapless_without_ntie": "taps.ntie_top_max_um: missing",
    "device_allowed_and_forbidden": 'devices.forbidden: "sg13_hv_pmos" is also in devices.allowed',
}

CASE_FILES = sorted(CASES.glob("*.json"))


def good_table():
    return json.loads(GOOD.read_text())


def write(tmp_path, table, name="table.json"):
    path = tmp_path / name
    path.write_text(json.dumps(table, indent=2, allow_nan=False))
    return path


def assign(table, keys, value):
    for key in keys[:-1]:
        table = table[key]
    table[keys[-1]] = value


def kit_row():
    table = good_table()
    table["name"] = "sg13g2_stdcell"
    table["row"].update(height_um=3.78, site_name="CoreSite", symmetry="Y")
    table["rails"].update(width_um=0.44, vdd_y_um=3.78)
    table["wells"].update(
        nwell_bottom_um=1.75,
        nwell_top_um=4.17,
        nwell_side_um=0.24,
        psd_bands=[[-0.18, 0.18], [1.76, 3.6]],
        psd_side_um=0.07,
        thick_oxide="none",
    )
    table["bands"].update(n_um=[0.59, 1.33], p_um=[2.075, 3.195])
    table["drawing"].update(gate_length_nmos_um=0.13, gate_length_pmos_um=0.13)
    table["devices"].update(allowed=["sg13_lv_nmos", "sg13_lv_pmos"], forbidden=[])
    table["taps"] = {"policy": "tapped", "max_distance_um": 20.0}
    return table


# good tables

def test_good_table_loads():
    table = rules.load(GOOD)
    assert table["name"] == "ixrow33"
    assert table["wells"]["thick_oxide"] == {"grow_um": 0.43}


def test_kit_row_loads(tmp_path):
    table = rules.load(write(tmp_path, kit_row()))
    assert table["wells"]["thick_oxide"] == "none"
    assert len(table["wells"]["psd_bands"]) == 2


# garbled tables

def test_every_case_has_an_expectation():
    stems = {path.stem for path in CASE_FILES}
    assert stems == set(EXPECTED)
    readme = (CASES / "README.md").read_text()
    for stem in stems:
        assert f"| {stem}.json |" in readme


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_case_fails(path):
    assert path.stem in EXPECTED, f"{path.name} has no expected message"
    with pytest.raises(RuleError) as caught:
        rules.load(path)
    assert EXPECTED[path.stem] in str(caught.value)
    assert str(caught.value).startswith(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="cannot read"):
        rules.load(tmp_path / "absent.json")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.json"
    path.write_bytes(b"\xff\xfe{}")
    with pytest.raises(RuleError, match="not UTF-8"):
        rules.load(path)


def test_top_level_list_fails(tmp_path):
    with pytest.raises(RuleError, match=r"\(root\): expected a group"):
        rules.load(write(tmp_path, [good_table()]))


def test_duplicate_top_level_key_fails(tmp_path):
    path = tmp_path / "table.json"
    text = GOOD.read_text().replace('"name": "ixrow33",', '"name": "ixrow33",\n  "name": "ixrow34",')
    path.write_text(text)
    with pytest.raises(RuleError, match="name: duplicate key"):
        rules.load(path)


# limits

@pytest.mark.parametrize(
    "keys, value",
    [
        (("row", "height_um"), 1.0),
        (("row", "height_um"), 1.005),
        (("row", "height_um"), 20.0),
        (("taps", "max_distance_um"), 99.995),
        (("taps", "max_distance_um"), 100),
        (("row", "height_um"), 5.045),
        (("wells", "nwell_bottom_um"), 5.655),
        (("wells", "nwell_side_um"), 0.0),
        (("wells", "nwell_side_um"), 2.0),
        (("layers", "Metal1.pin"), [255, 0]),
    ],
)
def test_value_inside_limit_passes(tmp_path, keys, value):
    table = good_table()
    assign(table, keys, value)
    rules.load(write(tmp_path, table))


@pytest.mark.parametrize(
    "keys, value, fragment",
    [
        (("row", "height_um"), 20.005, "row.height_um: 20.005 is above the maximum"),
        (("taps", "max_distance_um"), 0.995, "taps.max_distance_um: 0.995 is below the minimum"),
        (("wells", "nwell_side_um"), -0.005, "wells.nwell_side_um: -0.005 is below the minimum"),
        (("wells", "nwell_side_um"), 2.005, "wells.nwell_side_um: 2.005 is above the maximum"),
        (("layers", "Metal1.pin"), [256, 0], "layers.Metal1.pin[0]: 256 is above the maximum"),
        (("layers", "Metal1.pin"), [8, -1], "layers.Metal1.pin[1]: -1 is below the minimum"),
        (("layers", "Metal1.pin"), [8], "layers.Metal1.pin: has 1 items, needs exactly 2"),
        (("wells", "psd_bands"), [], "wells.psd_bands: has 0 items, needs at least 1"),
        (("wells", "thick_oxide"), {"grow_um": 2.005}, "wells.thick_oxide.grow_um: 2.005 is above the maximum"),
        (("wells", "thick_oxide"), {}, "wells.thick_oxide.grow_um: missing"),
        (("wells", "thick_oxide"), 0.43, "wells.thick_oxide: expected a group or a string"),
        (("edges",), {}, "edges: has 0 entries, needs at least 1"),
        (("devices", "allowed"), ["sg13_hv_nmos", "sg13_hv_nmos"], 'devices.allowed: "sg13_hv_nmos" is listed twice'),
        (("taps", "policy"), "tapful", 'taps.policy: "tapful" is not one of "tapless", "tapped"'),
        (("name",), "ix row", 'name: "ix row" does not match'),
        (("pins", "label_layer"), "Metal1.label", 'pins.label_layer: "Metal1.label" names no entry of layers'),
        (("row", "height_um"), None, "row.height_um: expected a number, got null"),
    ],
)
def test_value_past_limit_fails(tmp_path, keys, value, fragment):
    table = good_table()
    assign(table, keys, value)
    with pytest.raises(RuleError) as caught:
        rules.load(write(tmp_path, table))
    assert fragment in str(caught.value)


def test_bands_in_either_order(tmp_path):
    table = good_table()
    table["wells"]["psd_bands"] = [[-0.18, 0.18], [2.24, 5.04]]
    rules.load(write(tmp_path, table))

    table["wells"]["psd_bands"] = [[2.24, 5.04], [-0.18, 0.18]]
    with pytest.raises(RuleError, match=r"wells.psd_bands: values must increase, but -0.18 follows 5.04"):
        rules.load(write(tmp_path, table))

    table["wells"]["psd_bands"] = [[-0.18, 2.24], [2.24, 5.04]]
    with pytest.raises(RuleError, match=r"wells.psd_bands: values must increase"):
        rules.load(write(tmp_path, table))


@pytest.mark.parametrize(
    "lower, upper",
    [
        (("rails", "vss_y_um"), ("rails", "vdd_y_um")),
        (("wells", "nwell_bottom_um"), ("wells", "nwell_top_um")),
    ],
    ids=["rails", "nwell"],
)
def test_order_checked_both_ways(tmp_path, lower, upper):
    table = good_table()
    top = table[upper[0]][upper[1]]
    lower_name = ".".join(lower)

    assign(table, lower, round(top - 0.005, 3))
    rules.load(write(tmp_path, table))

    assign(table, lower, top)
    with pytest.raises(RuleError, match=f"{lower_name}: .* must be below"):
        rules.load(write(tmp_path, table))

    bottom = good_table()[lower[0]][lower[1]]
    assign(table, lower, top)
    assign(table, upper, bottom)
    with pytest.raises(RuleError, match=f"{lower_name}: .* must be below"):
        rules.load(write(tmp_path, table))


def test_tapped_policy_needs_max_distance(tmp_path):
    table = kit_row()
    del table["taps"]["max_distance_um"]
    with pytest.raises(RuleError, match="taps.max_distance_um: missing"):
        rules.load(write(tmp_path, table))


def test_all_errors_reported(tmp_path):
    table = good_table()
    del table["rails"]["width_um"]
    table["row"]["symmetry"] = "Z"
    with pytest.raises(RuleError) as caught:
        rules.load(write(tmp_path, table))
    assert len(caught.value.errors) == 2


# schema

def test_garbled_schema_fails(tmp_path):
    schema = json.loads(rules.SCHEMA.read_text())
    schema["keys"]["row"]["keys"]["height_um"]["type"] = "length"
    with pytest.raises(RuleError, match="row.height_um: unknown type"):
        rules.load(GOOD, write(tmp_path, schema, "schema.json"))


def test_schema_number_without_range_fails(tmp_path):
    schema = json.loads(rules.SCHEMA.read_text())
    del schema["keys"]["rails"]["keys"]["width_um"]["max"]
    with pytest.raises(RuleError, match="rails.width_um: type number needs attribute"):
        rules.load(GOOD, write(tmp_path, schema, "schema.json"))


def test_missing_schema_fails(tmp_path):
    with pytest.raises(RuleError, match="cannot read"):
        rules.load(GOOD, tmp_path / "schema.json")


# helpers

@pytest.mark.parametrize(
    "value, dbu, units",
    [(0.105, 0.001, 105), (5.04, 0.001, 5040), (-0.18, 0.001, -180), (0, 0.001, 0), (0.105, 0.0005, 210), (20, 0.005, 4000)],
)
def test_um_to_dbu(value, dbu, units):
    result = rules.um_to_dbu(value, dbu)
    assert result == units
    assert isinstance(result, int)


@pytest.mark.parametrize(
    "value, dbu, fragment",
    [
        (0.107, 0.001, "off the 0.005 um grid"),
        (0.1025, 0.0005, "off the 0.005 um grid"),
        (float("nan"), 0.001, "not a finite number"),
        (float("inf"), 0.001, "not a finite number"),
        (True, 0.001, "not a finite number"),
        ("0.105", 0.001, "not a finite number"),
        (0.105, 0.003, "does not divide"),
        (0.105, 0.01, "does not divide"),
        (0.105, 0, "not a positive number"),
    ],
)
def test_um_to_dbu_refuses(value, dbu, fragment):
    with pytest.raises(RuleError, match=fragment):
        rules.um_to_dbu(value, dbu)


def test_layer():
    table = rules.load(GOOD)
    assert rules.layer(table, "Metal1.pin") == (8, 2)
    assert rules.layer(table, "prBoundary.boundary") == (189, 4)
    with pytest.raises(RuleError, match="layers.Metal9.drawing: no such layer"):
        rules.layer(table, "Metal9.drawing")


# command line

def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ixrowdecks.rules", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_command_line_good():
    result = run("rules/ixrow33.json")
    assert result.returncode == 0
    assert result.stdout == "rules/ixrow33.json: ok\n"


def test_command_line_bad():
    bad = "tests/cases/tables/nwell_bottom_above_top.json"
    result = run("rules/ixrow33.json", bad, "rules/ixrow33.json")
    assert result.returncode == 1
    assert result.stdout == "rules/ixrow33.json: ok\n"
    assert result.stderr.startswith(f"{bad}: wells.nwell_bottom_um")


def test_command_line_without_files():
    assert run().returncode == 2
