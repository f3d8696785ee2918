import os
import subprocess
import sys
import tomllib

import pytest

from test_benches import CONFIG, ROOT, TYPICAL, lines_of, simulate, variant
from ixrowdecks.verilog import Library, _pins

SCRIPT = ROOT / "benches" / "table_shortfall.py"
CASES = ROOT / "tests" / "cases" / "benches" / "shortfall"
LIMITS = {row["figure"]: row["max"] for row in tomllib.loads(CONFIG.read_text())["spec"]}

SETUP = ["--cell", "RMUX4", "--pin", "S1", "--related-pin", "WE", "--timing-type", "setup_falling",
         "--table", "fall_constraint", "--index-1", "1.5", "--index-2", "0.4", "--figure", "s1_setup_ps", "--share"]
HOLD = ["--cell", "CFGDFF", "--pin", "D", "--related-pin", "CLK", "--timing-type", "hold_rising",
        "--table", "fall_constraint", "--index-1", "0.05", "--index-2", "0.4", "--figure", "d_hold_ps"]


def shortfall(case, arguments, corner="tt", lib_dir=CASES / "lib", cwd=ROOT):
    """Return code, figures and stderr of the post script on one case folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case), SIGNOFF_CORNER=corner)
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--lib-dir", str(lib_dir)], cwd=cwd,
                          env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def with_option(arguments, option, value):
    changed = list(arguments)
    changed[changed.index(option) + 1] = value
    return changed


def swapped(arguments, first, second):
    changed = list(arguments)
    i, j = changed.index(first), changed.index(second)
    changed[i + 1], changed[j + 1] = arguments[j + 1], arguments[i + 1]
    return changed


def other_edge(arguments):
    changed = list(arguments)
    changed[changed.index("fall_constraint")] = "rise_constraint"
    return changed


# post script on small cases

# the case tables hold 380 ps (setup) and -50 ps (hold) at the points asked for
@pytest.mark.parametrize("case, arguments, name, figure, row, past", [
    ("setup_past", SETUP, "s1_setup_short_frac", (400.5 - 380) / 400.5, "rmux4_setup.s1_setup_short_frac", True),
    ("setup_inside", SETUP, "s1_setup_short_frac", (399.5 - 380) / 399.5, "rmux4_setup.s1_setup_short_frac", False),
    ("hold_past", HOLD, "d_hold_short_ps", 2.1, "cfgdff_hold.d_hold_short_ps", True),
    ("hold_inside", HOLD, "d_hold_short_ps", 1.9, "cfgdff_hold.d_hold_short_ps", False),
])
def test_shortfall_lies_on_its_side_of_the_row_limit(case, arguments, name, figure, row, past):
    code, figures, error = shortfall(case, arguments)
    assert code == 0, error
    assert figures[name] == pytest.approx(figure, rel=1e-5)
    assert (figures[name] > LIMITS[row]) == past


@pytest.mark.parametrize("case, arguments, name, figure", [
    ("setup_inside", swapped(SETUP, "--index-1", "--index-2"), "s1_setup_short_frac", (399.5 - 300) / 399.5),
    ("setup_past", other_edge(SETUP), "s1_setup_short_frac", (400.5 - 420) / 400.5),
    ("hold_past", swapped(HOLD, "--index-1", "--index-2"), "d_hold_short_ps", -47.9 + 30),
    ("hold_inside", other_edge(HOLD), "d_hold_short_ps", -48.1 + 70),
])
def test_shortfall_follows_the_axis_and_the_edge(case, arguments, name, figure):
    code, figures, error = shortfall(case, arguments)
    assert code == 0, error
    assert figures[name] == pytest.approx(figure, rel=1e-5)


@pytest.mark.parametrize("case, arguments, corner, lib_dir, message", [
    ("setup_past", SETUP, "tt", CASES / "absent", "0 files match"),
    ("setup_past", SETUP, "sf", CASES / "lib", "never closed"),
    ("no_figure", SETUP, "tt", CASES / "lib", "no line 's1_setup_ps = number'"),
    ("garbled_figure", SETUP, "tt", CASES / "lib", "is not a finite number"),
    ("absent", SETUP, "tt", CASES / "lib", "cannot read"),
    ("setup_past", SETUP, "ff", CASES / "lib", "0 files match"),
    ("setup_past", SETUP, "ss", CASES / "lib", "2 files match"),
    ("setup_past", with_option(SETUP, "--cell", "RMUX2"), "tt", CASES / "lib", "0 cells RMUX2"),
    ("setup_past", with_option(SETUP, "--pin", "S0"), "tt", CASES / "lib", "has no pin S0"),
    ("hold_past", with_option(HOLD, "--timing-type", "setup_rising"), "tt", CASES / "lib", "0 setup_rising"),
    ("setup_past", with_option(SETUP, "--index-2", "0.1"), "tt", CASES / "lib", "0.1 is not a point"),
])
def test_shortfall_fails_on_a_missing_or_unread_input(case, arguments, corner, lib_dir, message):
    code, figures, error = shortfall(case, arguments, corner, lib_dir)
    assert code != 0
    assert not figures
    assert message in error


def test_shortfall_fails_outside_the_project_root(tmp_path):
    code, figures, error = shortfall("setup_past", SETUP, cwd=tmp_path)
    assert code != 0 and not figures
    assert "project's root" in error


# benches through signoff sim

SLOW = ROOT / "views" / "lib" / "ixrow33_ss_3p00V_125C.lib"
# signoff sim prints five significant digits
PRINTED = 1e-4
Y_FALLS = "va0 a0 0 0\nva1 a1 0 0\nva2 a2 0 0\nva3 a3 0 {vdd}"


def table_entry_ps(path, cell, pin, related, timing_type, kind, row, column):
    library = Library(path)
    group = next(group for group in library.group.children("cell") if group.args == [cell])
    timing = next(timing for timing in _pins(library, group)[pin].children("timing")
                  if timing.attributes.get("related_pin") == related
                  and timing.attributes.get("timing_type") == timing_type)
    return library.table(timing.children(kind)[0]).values[row][column] * 1e3


def test_rmux4_setup_is_longer_while_y_rises(tmp_path):
    figures, line = simulate("rmux4_setup")
    assert figures, line
    table = table_entry_ps(TYPICAL, "RMUX4", "S1", "WE", "setup_falling", "fall_constraint", 2, 2)
    assert figures["s1_setup_table_ps"] == pytest.approx(table, rel=PRINTED)
    # the need is printed to 0.01 ps, so the shortfall is compared in ps
    assert figures["s1_setup_short_frac"] * figures["s1_setup_ps"] == pytest.approx(figures["s1_setup_ps"] - table,
                                                                                   abs=0.01)

    def change(text):
        sources = "\n".join(lines_of(text, name) for name in ("va0", "va1", "va2", "va3"))
        return text.replace(sources, Y_FALLS)

    falling, line = simulate("rmux4_setup", variant(tmp_path, "rmux4_setup", change))
    assert falling, line
    assert figures["s1_setup_ps"] - falling["s1_setup_ps"] > 5


def listed(key):
    """Whether signoff/pending holds a row under key, as it does for a test case that is a known miss."""
    rows = (line.split() for line in (ROOT / "signoff" / "pending").read_text().splitlines())
    return any(row and row[0] == key for row in rows)


# at tt both low times give the same hold, so that case stands in signoff/pending
@pytest.mark.parametrize("corner, library", [("tt", TYPICAL), ("ss", SLOW)])
def test_cfgdff_hold_is_longer_after_a_long_clock_low_time(tmp_path, corner, library):
    figures, line = simulate("cfgdff_hold", corner=corner)
    assert figures, line
    table = table_entry_ps(library, "CFGDFF", "D", "CLK", "hold_rising", "fall_constraint", 0, 0)
    assert figures["d_hold_table_ps"] == pytest.approx(table, rel=PRINTED)
    assert figures["d_hold_short_ps"] == pytest.approx(figures["d_hold_ps"] - table, abs=0.01)

    short, line = simulate("cfgdff_hold", variant(tmp_path, "cfgdff_hold", lambda text: text.replace(
        ".param low_time=2n", ".param low_time=0.5n")), corner=corner)
    assert short, line
    longer = figures["d_hold_ps"] > short["d_hold_ps"]
    if listed(f"tests:cfgdff_hold_low_time:{corner}"):
        assert not longer, f"the case at {corner} holds now, so its row must leave signoff/pending"
    else:
        assert longer


@pytest.mark.parametrize("bench, source, frozen, message", [
    ("rmux4_setup", "vs1", "vs1 s1 0 {vdd}", "does not store S1 = 0"),
    ("cfgdff_hold", "vd", "vd d 0 {vdd}", "is not stored"),
])
def test_bench_is_void_when_the_input_never_moves(tmp_path, bench, source, frozen, message):
    config = variant(tmp_path, bench, lambda text: text.replace(lines_of(text, source), frozen))
    figures, line = simulate(bench, config)
    assert figures is None
    assert message in line
