import os
import re
import subprocess
from pathlib import Path

import pytest

from ixrowdecks.verilog import Library, _pins

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ixrow33.toml"
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
TYPICAL = ROOT / "views" / "lib" / "ixrow33_tt_3p30V_25C.lib"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_TYPICAL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
LIMIT = 0.1


def simulate(bench, config=CONFIG, schematic=False, corner="tt"):
    """Figures that `signoff sim` prints for one bench at one corner."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner] + (["--schematic"] if schematic else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    line = next((line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")), None)
    assert line is not None, text
    if "ngspice" in line.split(":", 1)[1][:10]:
        return None, line
    figures = {}
    for name, value in re.findall(r"(\w+)=([^,\s]+)", line.split(":", 1)[1]):
        if ".." not in value:
            figures[name] = float(value)
    return figures, line


def variant(tmp_path, bench, change):
    """A copy of the configuration whose bench deck is a changed copy of the committed one."""
    text = (BENCHES / f"{bench}.sp").read_text()
    changed = change(text)
    assert changed != text
    return with_deck(tmp_path, bench, changed)


def with_deck(tmp_path, bench, text):
    """A copy of the configuration whose bench runs the given deck text."""
    folder = ROOT / "build" / "tests" / tmp_path.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text(text)
    config = folder / "ixrow33.toml"
    original = CONFIG.read_text()
    changed = original.replace(f'deck = "benches/{bench}.sp"', f'deck = "{deck.relative_to(ROOT)}"')
    assert changed != original
    config.write_text(changed)
    return config


def lines_of(text, name):
    """A source line of the deck with its continuation lines."""
    match = re.search(rf"(?m)^{name} .*(\n\+.*)*", text)
    assert match, name
    return match.group()


# fanout of four against the tables

def fanout_of_four(library_path, cell="INV_X1", pin="A"):
    """Rise and fall delay in ps of a stage that drives four of itself, from the Liberty tables, with each
    stage's input slew equal to the output slew that the tables give at that load."""
    library = Library(library_path)
    group = next(group for group in library.group.children("cell") if group.args == [cell])
    pins = _pins(library, group)
    load = 4 * float(pins[pin].attributes["capacitance"])
    timing = next(timing for timing in pins["Y"].children("timing"))
    table = {kind: library.table(timing.children(kind)[0])
             for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rise_slew = fall_slew = 0.1
    for _ in range(20):
        rise_slew, fall_slew = (table["rise_transition"].at(fall_slew, load, "rise"),
                                table["fall_transition"].at(rise_slew, load, "fall"))
    return (table["cell_rise"].at(fall_slew, load, "rise") * 1e3, table["cell_fall"].at(rise_slew, load, "fall") * 1e3)


def check_fanout_of_four(figures, name, rise, fall):
    assert figures[f"{name}_rise_ps"] == pytest.approx(rise, rel=0.15)
    assert figures[f"{name}_fall_ps"] == pytest.approx(fall, rel=0.15)
    assert figures[f"{name}_ps"] == pytest.approx((figures[f"{name}_rise_ps"] + figures[f"{name}_fall_ps"]) / 2,
                                                  rel=1e-4)


def test_fo4_agrees_with_the_tables_edge_by_edge():
    figures, line = simulate("fo4")
    assert figures, line
    rise, fall = fanout_of_four(TYPICAL)
    check_fanout_of_four(figures, "inv_x1", rise, fall)

    # a swap of the edges must not pass the same comparison
    assert abs(figures["inv_x1_rise_ps"] - fall) > 0.15 * fall


# write pulse against the tables

def test_write_pulse_agrees_with_the_liberty_pulse_width_and_takes_the_worse_bit(tmp_path):
    figures, line = simulate("write")
    assert figures, line
    library = Library(TYPICAL)
    group = next(group for group in library.group.children("cell") if group.args == ["CFGLAT"])
    timing = next(timing for timing in _pins(library, group)["WE"].children("timing")
                  if timing.attributes.get("timing_type") == "min_pulse_width")
    width = library.table(timing.children("rise_constraint")[0]).at(0.05, 0.0, "width")
    assert figures["we_pulse_ns"] == pytest.approx(width, rel=0.2)
    assert figures["we_pulse_ns"] == max(figures["we_pulse_ns_1"], figures["we_pulse_ns_0"])
    assert figures["we_pulse_ns_1"] != figures["we_pulse_ns_0"]

    # the other order of the two searches keeps the same worst
    swapped = variant(tmp_path, "write", lambda text: text.replace("foreach bit 1 0", "foreach bit 0 1"))
    again, line = simulate("write", swapped)
    assert again, line
    assert again["we_pulse_ns"] == pytest.approx(figures["we_pulse_ns"], rel=1e-6)


def test_write_pulse_fails_when_the_widest_pulse_does_not_write(tmp_path):
    # D never moves, so no pulse writes the new level
    frozen = variant(tmp_path, "write", lambda text: text.replace(
        lines_of(text, "vd"), "vd d 0 {vdd * (1 - level)}"))
    figures, line = simulate("write", frozen)
    assert figures is None
    assert "does not write" in line


# disturbances made large on purpose

def test_retention_sees_an_open_latch_in_either_half(tmp_path):
    first = variant(tmp_path / "first", "retention", lambda text: text.replace(
        lines_of(text, "vwe"), "vwe we 0 pwl(0 0 0.5n 0 {0.5n + edge} {vdd} 9n {vdd} {9n + edge} 0\n"
                               "+ 10.5n 0 {10.5n + edge} {vdd} 11.5n {vdd} {11.5n + edge} 0)"))
    second = variant(tmp_path / "second", "retention", lambda text: text.replace(
        lines_of(text, "vwe"), "vwe we 0 pwl(0 0 0.5n 0 {0.5n + edge} {vdd} 1.5n {vdd} {1.5n + edge} 0\n"
                               "+ 10.5n 0 {10.5n + edge} {vdd} 19n {vdd})"))
    for config in (first, second):
        figures, line = simulate("retention", config)
        assert figures, line
        assert figures["store_disturb_frac"] > LIMIT


def test_reconfig_sees_a_changed_select_in_either_half(tmp_path):
    first = variant(tmp_path / "first", "reconfig", lambda text: text.replace(
        lines_of(text, "vs"), "vs s 0 pwl(0 0 3n 0 {3n + edge} {vdd})"))
    second = variant(tmp_path / "second", "reconfig", lambda text: text.replace(
        lines_of(text, "vs"), "vs s 0 pwl(0 0 9.5n 0 {9.5n + edge} {vdd} 13n {vdd} {13n + edge} 0)"))
    for config in (first, second):
        figures, line = simulate("reconfig", config)
        assert figures, line
        assert figures["y_glitch_frac"] > LIMIT


# fanout of four of INV_X4 and of the kit's sg13g2_inv_4

def test_fo4_x4_agrees_with_the_inv_x1_tables_and_the_kit_tables():
    figures, line = simulate("fo4_x4")
    assert figures, line

    # INV_X4 is held to INV_X1's tables, because a fanout-of-four delay does not depend on the drive
    rise, fall = fanout_of_four(TYPICAL)
    check_fanout_of_four(figures, "inv_x4", rise, fall)
    assert abs(figures["inv_x4_rise_ps"] - fall) > 0.15 * fall

    check_fanout_of_four(figures, "kit_inv_4", *fanout_of_four(KIT_TYPICAL, "sg13g2_inv_4"))


# hold margin of a CFGDFF chain

PICK = """let hold_margin_ps = margin_rise_ps
if margin_fall_ps lt margin_rise_ps
  let hold_margin_ps = margin_fall_ps
end"""


@pytest.fixture(scope="module")
def chain():
    figures, line = simulate("chain")
    assert figures, line
    return figures


def test_chain_margin_is_clock_to_q_less_hold_and_the_worse_edge(chain):
    for edge in ("rise", "fall"):
        assert chain[f"margin_{edge}_ps"] == pytest.approx(chain[f"cq_{edge}_ps"] - chain[f"hold_{edge}_ps"],
                                                           abs=0.01)
    assert chain["skew_ps"] == pytest.approx(100, abs=0.01)
    assert chain["margin_rise_ps"] != chain["margin_fall_ps"]
    assert chain["hold_margin_ps"] == min(chain["margin_rise_ps"], chain["margin_fall_ps"])


def test_chain_margin_agrees_with_the_skew_at_which_the_chain_fails(tmp_path, chain):
    config = with_deck(tmp_path, "chain", (CASES / "chain_skew.sp").read_text())
    done = subprocess.run(["signoff", "sim", str(config), "chain", "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True)
    line = next((line for line in (done.stdout + done.stderr).splitlines() if line.startswith("chain tt: ")), "")
    second = {name: float(value) for name, value in re.findall(r"(margin_\w+_ps)=([^,\s]+)", line)}
    assert set(second) == {"margin_rise_ps", "margin_fall_ps"}, line

    assert chain["margin_rise_ps"] == pytest.approx(second["margin_rise_ps"], rel=0.1)
    assert chain["margin_fall_ps"] == pytest.approx(second["margin_fall_ps"], rel=0.1)

    # a swap of the edges must not pass the same comparison
    assert abs(chain["margin_rise_ps"] - second["margin_fall_ps"]) > 0.1 * second["margin_fall_ps"]


def test_chain_margin_takes_the_worse_edge_in_either_order(tmp_path, chain):
    swapped = variant(tmp_path, "chain", lambda text: text.replace(PICK, """let hold_margin_ps = margin_fall_ps
if margin_rise_ps lt margin_fall_ps
  let hold_margin_ps = margin_rise_ps
end"""))
    again, line = simulate("chain", swapped)
    assert again, line
    assert again["hold_margin_ps"] == pytest.approx(chain["hold_margin_ps"], abs=1e-3)


def test_chain_margin_is_negative_when_the_second_clock_is_far_late(tmp_path, chain):
    # 1 ns is about three times the clock-to-Q, and the hold times move with the clock
    late = variant(tmp_path, "chain", lambda text: text.replace(".param skew=100p", ".param skew=1000p"))
    figures, line = simulate("chain", late)
    assert figures, line
    assert figures["hold_margin_ps"] < 0
    for edge in ("rise", "fall"):
        assert figures[f"margin_{edge}_ps"] == pytest.approx(chain[f"margin_{edge}_ps"] - 900, abs=10)


def test_chain_is_void_when_the_copies_never_take_a_bit(tmp_path):
    stopped = variant(tmp_path, "chain", lambda text: text.replace("d4 clk2 q4", "d4 vss q4")
                      .replace("d5 clk2 q5", "d5 vss q5"))
    figures, line = simulate("chain", stopped)
    assert figures is None
    assert "is not stored" in line


def test_chain_is_void_when_the_first_flip_flop_never_switches(tmp_path):
    frozen = variant(tmp_path, "chain", lambda text: text.replace(lines_of(text, "vd1"), "vd1 d1 0 0"))
    figures, line = simulate("chain", frozen)
    assert not figures
    assert "cq_rise_s" in line and "found nothing" in line


# reconfiguration of RMUX4 and XSW2, against the truth tables

RMUX4_ORDER = ["foreach sel 0 1 2 3", "foreach sel 3 2 1 0"]
XSW2_ORDER = ["foreach bit 0 1", "foreach bit 1 0"]


def rmux4_expected():
    """Y at each stored select with only the selected input high and only it low, and both storage nodes,
    which hold the complement of their select bit."""
    expected = {}
    for select in range(4):
        expected[f"y_hot_sel{select}"] = 1
        expected[f"y_cold_sel{select}"] = 0
        expected[f"store0_sel{select}"] = 1 - (select & 1)
        expected[f"store1_sel{select}"] = 1 - (select >> 1)
    return expected


def xsw2_expected():
    """YA and YB with A high and B low, then A low and B high: straight with the bit at 0, crossed at 1."""
    return {"ya_a1b0_bit0": 1, "yb_a1b0_bit0": 0, "ya_a0b1_bit0": 0, "yb_a0b1_bit0": 1, "store_bit0": 1,
            "ya_a1b0_bit1": 0, "yb_a1b0_bit1": 1, "ya_a0b1_bit1": 1, "yb_a0b1_bit1": 0, "store_bit1": 0}


def worst_miss(figures, expected):
    return max(abs(figures[name] - level) for name, level in expected.items() if not name.startswith("store"))


@pytest.mark.parametrize("bench, expected, worst", [
    ("rmux4_selects", rmux4_expected(), "select_error"),
    ("xsw2_modes", xsw2_expected(), "mode_error"),
])
def test_outputs_follow_the_truth_table(bench, expected, worst):
    figures, line = simulate(bench)
    assert figures, line
    for name, level in expected.items():
        assert figures[name] == pytest.approx(level, abs=0.01), name
    assert figures[worst] == pytest.approx(worst_miss(figures, expected), abs=1e-3)
    assert figures[worst] < 0.01


@pytest.mark.parametrize("bench, expected", [("rmux4_selects", rmux4_expected()), ("xsw2_modes", xsw2_expected())])
def test_outputs_agree_with_the_schematic(bench, expected):
    extracted, line = simulate(bench)
    assert extracted, line
    schematic, line = simulate(bench, schematic=True)
    assert schematic, line
    for name in expected:
        assert extracted[name] == pytest.approx(schematic[name], abs=0.01), name


@pytest.mark.parametrize("order", RMUX4_ORDER)
@pytest.mark.parametrize("source, replacement, name, level", [
    ("va2", "va2 a2 0 0", "y_hot_sel2", 0),
    ("va1", "va1 a1 0 {vdd}", "y_cold_sel1", 1),
])
def test_rmux4_error_takes_a_wrong_level_in_either_order(tmp_path, order, source, replacement, name, level):
    def change(text):
        return text.replace(lines_of(text, source), replacement).replace(RMUX4_ORDER[0], order)

    figures, line = simulate("rmux4_selects", variant(tmp_path, "rmux4_selects", change))
    assert figures, line
    assert figures[name] == pytest.approx(level, abs=0.01)
    assert figures["select_error"] > 0.9


@pytest.mark.parametrize("order", XSW2_ORDER)
@pytest.mark.parametrize("replacement", ["vb b 0 0", "va a 0 {vdd}"])
def test_xsw2_error_takes_a_stuck_input_in_either_order(tmp_path, order, replacement):
    source = replacement.split()[0]

    def change(text):
        return text.replace(lines_of(text, source), replacement).replace(XSW2_ORDER[0], order)

    figures, line = simulate("xsw2_modes", variant(tmp_path, "xsw2_modes", change))
    assert figures, line
    assert figures["mode_error"] > 0.9


@pytest.mark.parametrize("bench, worst", [("rmux4_selects", "select_error"), ("xsw2_modes", "mode_error")])
def test_select_that_is_never_loaded_is_seen(tmp_path, bench, worst):
    # without the second write-enable pulse the latches keep the complement of every select
    def change(text):
        return text.replace(lines_of(text, "vwe"), "vwe we 0 pwl(0 0 0.5n 0 {0.5n + edge} {vdd} 1.5n {vdd} "
                                                   "{1.5n + edge} 0)")

    figures, line = simulate(bench, variant(tmp_path, bench, change))
    assert figures, line
    assert figures[worst] > 0.9


@pytest.mark.parametrize("bench, node", [("rmux4_selects", "x1.store1"), ("xsw2_modes", "x1.store")])
def test_missing_storage_node_fails(tmp_path, bench, node):
    figures, line = simulate(bench, variant(tmp_path, bench, lambda text: text.replace(node, node + "_absent")))
    assert figures is None, line
