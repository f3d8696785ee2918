import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path
from types import SimpleNamespace

import pytest

from ixrowdecks.characterise import (HIGH, LOADS, LOW, MODELS, SLEWS, Capture, CharacteriseError, Characteriser,
                                     Wave, complements, delay_and_slew, energy, evaluate, leakage_entries, pin_charge,
                                     quiet_states, ramp, read_corners, side_states, storage_groups, write_states)
from ixrowdecks.liberty import parse_numbers, read_liberty
from ixrowdecks.spice import SpiceError, crossing, integral, value_at

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char_decks"
CELLS = ROOT / "cells" / "ixrow33.json"
LIMITS = ROOT / "signoff" / "ixrow33.limits.toml"
CONFIG = ROOT / "signoff" / "ixrow33.toml"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef" / "ixrow33.lef"
CHAR = ROOT / "build" / "char"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PARAMETERS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_parm.lib"
VDD = 3.3

# transient runs of the current characteriser at tt; a change in the runs shows up here
RUNS = {"INV_X1": 26, "CFGLAT": 316, "RMUX2": 474, "BUF_X2": 26, "CFGDFF": 352, "INV_X4": 26, "RMUX4": 994,
        "XSW2": 705}


def spec(cell):
    return json.loads(CELLS.read_text())[cell]


def environment():
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def characterise(out, *cells, netlists=EXTRACTED, lef=LEF, corner="tt", budget=3000, jobs=1, limits=LIMITS):
    command = [sys.executable, "-m", "ixrowdecks.characterise", "--cells", str(CELLS), "--limits", str(limits),
               "--corner", corner, "--netlists", str(netlists), "--lef", str(lef), "--out", str(out),
               "--budget", str(budget), "--jobs", str(jobs), *cells]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment())


@pytest.fixture(scope="module")
def library():
    # the characterisation of the build, which `make test` makes first
    summary = CHAR / "summary.txt"
    if not (CHAR / ".done").is_file() or not summary.is_file():
        pytest.fail(f"{CHAR} holds no finished characterisation; make characterise writes it")
    results = {cell: json.loads((CHAR / "tt" / f"{cell}.json").read_text()) for cell in RUNS}
    return SimpleNamespace(out=CHAR, stdout=summary.read_text(), results=results)


# crossing

def test_crossing_interpolates_both_senses():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert crossing(times, values, 0.5, 0.0, True, "up") == pytest.approx(0.25)
    assert crossing(times, values, 0.5, 0.0, False, "down") == pytest.approx(2.75)


def test_crossing_after_the_start():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 2.0]
    assert crossing(times, values, 1.0, 0.0, True, "first") == pytest.approx(0.5)
    assert crossing(times, values, 1.0, 1.5, True, "second") == pytest.approx(2.5)


def test_crossing_just_before_the_start_is_not_taken():
    # the first rise crosses at 0.5, inside a sample interval that ends after the start at 0.75
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 2.0]
    assert crossing(times, values, 1.0, 0.75, True, "second") == pytest.approx(2.5)


def test_crossing_on_a_sample_at_the_start():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.0, 2.0, 2.0]
    assert crossing(times, values, 2.0, 2.0, True, "edge") == pytest.approx(2.0)
    with pytest.raises(SpiceError, match="no rising crossing"):
        crossing(times, values, 2.0, 2.001, True, "edge")


def test_crossing_refuses_wrong_sense_and_missing_level():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    with pytest.raises(SpiceError, match="no falling crossing"):
        crossing(times, values, 1.5, 0.0, False, "down")
    with pytest.raises(SpiceError, match="no rising crossing"):
        crossing(times, values, 2.5, 0.0, True, "up")
    with pytest.raises(SpiceError):
        crossing([], [], 1.0, 0.0, True, "empty")


# integral and value_at

def test_integral_of_a_ramp_within_samples():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert integral(times, values, 1.0, 3.0) == pytest.approx(4.0)
    assert integral(times, values, 0.5, 1.5) == pytest.approx(1.0)
    assert integral(times, values, 0.0, 4.0) == pytest.approx(8.0)


def test_integral_of_a_constant():
    assert integral([0.0, 10.0], [2.0, 2.0], 1.0, 4.0) == pytest.approx(6.0)
    assert integral([0.0, 10.0], [-2.0, -2.0], 0.0, 10.0) == pytest.approx(-20.0)


def test_integral_refuses_a_window_outside_the_run():
    times = [0.0, 10.0]
    values = [1.0, 1.0]
    assert integral(times, values, 0.0, 10.0) == pytest.approx(10.0)
    with pytest.raises(SpiceError):
        integral(times, values, 0.0, 10.5)
    with pytest.raises(SpiceError):
        integral(times, values, -0.5, 10.0)


def test_value_at_interpolates():
    times = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, 0.0]
    assert value_at(times, values, 0.5) == pytest.approx(1.0)
    assert value_at(times, values, 2.0) == pytest.approx(1.0)
    assert value_at(times, values, 0.0) == pytest.approx(0.0)
    assert value_at(times, values, 3.0) == pytest.approx(0.0)


def test_value_at_refuses_a_time_outside_the_run():
    times = [1.0, 2.0]
    values = [0.0, 1.0]
    with pytest.raises(SpiceError, match="outside the run"):
        value_at(times, values, 0.999)
    with pytest.raises(SpiceError, match="outside the run"):
        value_at(times, values, 2.001)


# delay_and_slew

def edge_trace(rising_out):
    """A rises from 1 to 2 ns; Y moves rail to rail from 2 to 3 ns."""
    times = [0.0, 1.0, 2.0, 3.0, 10.0]
    a = [0.0, 0.0, VDD, VDD, VDD]
    low, high = (0.0, VDD) if rising_out else (VDD, 0.0)
    return {"time": times, "A": a, "Y": [low, low, low, high, high]}


def test_delay_and_slew_falling_output():
    delay, slew = delay_and_slew(edge_trace(False), "A", "Y", 0.5, True, False, VDD, "inv")
    assert delay == pytest.approx(1.0)
    assert slew == pytest.approx(HIGH - LOW)


def test_delay_and_slew_rising_output():
    delay, slew = delay_and_slew(edge_trace(True), "A", "Y", 0.5, True, True, VDD, "buf")
    assert delay == pytest.approx(1.0)
    assert slew == pytest.approx(HIGH - LOW)


def test_delay_and_slew_refuses_a_swapped_sense():
    with pytest.raises(SpiceError, match="no rising crossing"):
        delay_and_slew(edge_trace(False), "A", "Y", 0.5, True, True, VDD, "inv")
    with pytest.raises(SpiceError, match="no falling crossing"):
        delay_and_slew(edge_trace(False), "A", "Y", 0.5, False, False, VDD, "inv")


def test_delay_and_slew_refuses_an_output_that_never_crosses():
    trace = edge_trace(False)
    trace["Y"] = [VDD, VDD, VDD, 0.6 * VDD, 0.6 * VDD]
    with pytest.raises(SpiceError, match="Y"):
        delay_and_slew(trace, "A", "Y", 0.5, True, False, VDD, "stuck")


def test_delay_and_slew_refuses_a_bounce_through_the_edge():
    trace = {"time": [0.0, 1.0, 2.0, 3.0, 4.0, 5.0],
             "A": [0.0, 0.0, VDD, VDD, VDD, VDD],
             "Y": [0.4 * VDD, 0.4 * VDD, 0.6 * VDD, 0.0, VDD, VDD]}
    with pytest.raises(CharacteriseError, match="not monotonic"):
        delay_and_slew(trace, "A", "Y", 0.5, True, True, VDD, "bounce")


def test_delay_and_slew_ignores_an_earlier_bump():
    # a bump through 20 % but not 50 % lies 3 ns before a clean edge from 5 to 6 ns
    trace = {"time": [0.0, 1.0, 1.5, 2.0, 4.0, 4.5, 5.0, 6.0, 10.0],
             "A": [0.0, 0.0, 0.0, 0.0, 0.0, VDD, VDD, VDD, VDD],
             "Y": [0.0, 0.0, 0.3 * VDD, 0.0, 0.0, 0.0, 0.0, VDD, VDD]}
    delay, slew = delay_and_slew(trace, "A", "Y", 3.5, True, True, VDD, "bump")
    assert delay == pytest.approx(1.25)
    assert slew == pytest.approx(HIGH - LOW)


# energy and pin_charge

def test_energy_of_a_constant_supply_current():
    # 1 mA out of VDD for 1 ns is 1 pC, 3.3 pJ at 3.3 V
    trace = {"time": [0.0, 1.0, 2.0], "ivdd": [-1e-3, -1e-3, -1e-3]}
    assert energy(trace, 0.0, 1.0, VDD, 0.0, 0.0, False) == pytest.approx(3.3)
    assert energy(trace, 0.0, 2.0, VDD, 0.0, 0.0, False) == pytest.approx(6.6)


def test_energy_takes_off_leakage_and_the_load_on_a_rise():
    trace = {"time": [0.0, 1.0], "ivdd": [-1e-3, -1e-3]}
    # 1 uW of leakage over 1 ns is 1e-3 pJ
    assert energy(trace, 0.0, 1.0, VDD, 1e6, 0.0, False) == pytest.approx(3.3 - 1e-3)
    # a rise also charges 0.1 pF to 3.3 V from VDD, 1.089 pJ
    rise = energy(trace, 0.0, 1.0, VDD, 0.0, 0.1, True)
    fall = energy(trace, 0.0, 1.0, VDD, 0.0, 0.1, False)
    assert fall - rise == pytest.approx(0.1 * VDD * VDD)
    assert fall == pytest.approx(3.3)


def test_energy_sign_follows_the_supply_current():
    trace = {"time": [0.0, 1.0], "ivdd": [1e-3, 1e-3]}
    assert energy(trace, 0.0, 1.0, VDD, 0.0, 0.0, False) == pytest.approx(-3.3)


def test_pin_charge_of_a_ramped_capacitor():
    # 5 fF driven 0 to 3.3 V in 1 ns draws 16.5 uA out of the source's positive node
    current = 5e-15 * VDD / 1e-9
    trace = {"time": [0.0, 1.0, 2.0, 3.0], "iA": [0.0, -current, -current, 0.0]}
    assert pin_charge(trace, "A", 1.0, 2.0, VDD) == pytest.approx(5e-3)
    trace["iA"] = [0.0, current, current, 0.0]
    assert pin_charge(trace, "A", 1.0, 2.0, VDD) == pytest.approx(5e-3)


# stimulus

def test_ramp_takes_slew_over_the_thresholds():
    assert ramp(0.6) == pytest.approx(1.0)
    assert ramp(0.25) == pytest.approx(0.25 / 0.6)


def test_wave_points():
    points = Wave(0.0).to(1.0, VDD, 0.6).to(5.0, 0.0, 0.3).points()
    assert [time for time, _ in points] == pytest.approx([0.0, 1.0, 2.0, 5.0, 5.5, 1000.0])
    assert [level for _, level in points] == pytest.approx([0.0, 0.0, VDD, VDD, 0.0, 0.0])


def test_wave_points_sorts_ramps():
    points = Wave(VDD).to(5.0, VDD, 0.6).to(1.0, 0.0, 0.6).points()
    assert [level for _, level in points] == pytest.approx([VDD, VDD, 0.0, 0.0, VDD, VDD])


def test_wave_refuses_overlapping_ramps():
    end = 1.0 + ramp(0.6)
    Wave(0.0).to(1.0, VDD, 0.6).to(end, 0.0, 0.6).points()
    with pytest.raises(CharacteriseError, match="overlapping"):
        Wave(0.0).to(1.0, VDD, 0.6).to(end - 1e-3, 0.0, 0.6).points()


def mid_crossings(wave):
    points = wave.points()
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    return (crossing(times, levels, VDD / 2, 0.0, True, "pulse"),
            crossing(times, levels, VDD / 2, 0.0, False, "pulse"), max(levels))


@pytest.mark.parametrize("width", [2.0, ramp(0.6), ramp(0.6) * 0.999, 0.3, 0.01])
def test_pulse_keeps_its_mid_points(width):
    rise, fall, peak = mid_crossings(Wave(0.0).pulse(3.0, 3.0 + width, 0.6, VDD))
    assert rise == pytest.approx(3.0)
    assert fall == pytest.approx(3.0 + width)
    expected = VDD if width >= ramp(0.6) else VDD * (0.5 + width / (2 * ramp(0.6)))
    assert peak == pytest.approx(expected)
    assert peak <= VDD


def test_narrow_pulse_keeps_the_ramp_rate():
    points = Wave(0.0).pulse(3.0, 3.2, 0.6, VDD).points()
    rate = VDD / ramp(0.6)
    assert [level for _, level in points] == pytest.approx([0.0, 0.0, 0.6 * VDD, 0.6 * VDD, 0.0, 0.0])
    for (t0, v0), (t1, v1) in ((points[1], points[2]), (points[3], points[4])):
        assert abs(v1 - v0) / (t1 - t0) == pytest.approx(rate)


# cell functions

@pytest.mark.parametrize("expression, values, expected", [
    ("!A", {"A": 0}, True),
    ("!A", {"A": 1}, False),
    ("A", {"A": 1}, True),
    ("1", {}, True),
    ("0", {}, False),
    ("IQ", {"IQ": 1, "D": 0}, True),
    ("(A0&!IQ)|(A1&IQ)", {"A0": 1, "A1": 0, "IQ": 0}, True),
    ("(A0&!IQ)|(A1&IQ)", {"A0": 1, "A1": 0, "IQ": 1}, False),
    ("(A0&!IQ)|(A1&IQ)", {"A0": 0, "A1": 1, "IQ": 1}, True),
])
def test_evaluate(expression, values, expected):
    assert evaluate(expression, values) is expected


def test_evaluate_refuses_an_unknown_pin():
    with pytest.raises(CharacteriseError, match="names B"):
        evaluate("A&B", {"A": 1})


def test_evaluate_refuses_a_garbled_function():
    with pytest.raises((CharacteriseError, SyntaxError)):
        evaluate("A&", {"A": 1})


def test_side_states_inverter():
    states = side_states(spec("INV_X1"), "A", "Y", ["A"])
    assert states == [({}, {}, "negative_unate")]


def test_side_states_mux_data():
    # with WE low the select rests at the stored level, and A1 changes nothing at the output
    rmux = spec("RMUX2")
    states = side_states(rmux, "A0", "Y", rmux["inputs"])
    assert states == [({"A1": 0, "S": 0, "WE": 0}, {"IQ": 0}, "positive_unate")]


@pytest.mark.parametrize("related, bits", [("A0", (0, 0)), ("A1", (1, 0)), ("A2", (0, 1)), ("A3", (1, 1))])
def test_side_states_four_input_mux_data(related, bits):
    rmux = spec("RMUX4")
    states = side_states(rmux, related, "Y", rmux["inputs"])
    assert len(states) == 1
    values, stored, sense = states[0]
    assert stored == {"IQ0": bits[0], "IQ1": bits[1]}
    assert (values["S0"], values["S1"], values["WE"]) == bits + (0,)
    assert all(level == 0 for pin, level in values.items() if pin.startswith("A"))
    assert sense == "positive_unate"


def test_side_states_four_input_mux_select():
    # S0 picks between the pair that the other latch, open along with it, selects
    rmux = spec("RMUX4")
    states = side_states(rmux, "S0", "Y", rmux["inputs"])
    found = {(values["S1"], values[f"A{2 * values['S1']}"], values[f"A{2 * values['S1'] + 1}"]): sense
             for values, stored, sense in states}
    assert found == {(0, 0, 1): "positive_unate", (0, 1, 0): "negative_unate",
                     (1, 0, 1): "positive_unate", (1, 1, 0): "negative_unate"}
    assert all(values["WE"] == 1 and stored == {"IQ1": values["S1"]} for values, stored, _ in states)


def test_side_states_switch_data_keep_the_other_output():
    # B changes nothing at YA but sets YB, so both of its levels are taken
    switch = spec("XSW2")
    states = side_states(switch, "A", "YA", switch["inputs"])
    assert states == [({"B": 0, "S": 0, "WE": 0}, {"IQ": 0}, "positive_unate"),
                      ({"B": 1, "S": 0, "WE": 0}, {"IQ": 0}, "positive_unate")]
    assert [stored for _, stored, _ in side_states(switch, "A", "YB", switch["inputs"])] == [{"IQ": 1}] * 2


def test_side_states_mux_select():
    rmux = spec("RMUX2")
    states = side_states(rmux, "S", "Y", rmux["inputs"])
    senses = {(values["A0"], values["A1"]): sense for values, _, sense in states}
    assert senses == {(0, 1): "positive_unate", (1, 0): "negative_unate"}
    assert all(values["WE"] == 1 for values, _, _ in states)


def test_side_states_latch_data():
    latch = spec("CFGLAT")
    assert side_states(latch, "D", "Q", latch["inputs"]) == [({"WE": 1}, {}, "positive_unate")]


def test_write_states_of_two_latches():
    # each latch alone and both together, from either level of the other, with the output moving either way
    rmux = spec("RMUX4")
    states = write_states(rmux, "Y", rmux["inputs"])
    kinds = {}
    for values, written, before, rising in states:
        assert before[("IQ0", "IQ1")[written[0]]] == 0
        after = {state: 1 - level if k in written else level
                 for k, (state, level) in enumerate(before.items())}
        source = values[f"A{before['IQ0'] + 2 * before['IQ1']}"]
        target = values[f"A{after['IQ0'] + 2 * after['IQ1']}"]
        assert source != target and rising == target
        kinds.setdefault(written, []).append(rising)
    assert {written: len(risings) for written, risings in kinds.items()} == {(0,): 4, (1,): 4, (0, 1): 4}
    assert all(sorted(risings) == [0, 0, 1, 1] for risings in kinds.values())


def test_write_states_of_one_latch_and_a_flip_flop():
    assert write_states(spec("CFGLAT"), "Q", ["D", "WE"]) == [({}, (0,), {"IQ": 0}, True)]
    assert write_states(spec("CFGDFF"), "Q", ["D", "CLK"]) == [({}, (0,), {"IQ": 0}, True)]
    rmux = spec("RMUX2")
    assert [values for values, _, _, _ in write_states(rmux, "Y", rmux["inputs"])] == [{"A0": 0, "A1": 1},
                                                                                          {"A0": 1, "A1": 0}]


# worst-case selection, with the simulator replaced by given delays

class Table(Characteriser):
    def __init__(self, cell, delays):
        self.job = SimpleNamespace(cell=cell)
        self.spec = spec(cell)
        self.bench = SimpleNamespace(inputs=self.spec["inputs"], outputs=list(self.spec["outputs"]))
        self.groups = storage_groups(self.spec)
        self.latches = self.groups if self.spec["kind"] == "latch" else []
        self.flop = self.spec.get("flip_flop")
        self.enable = self.groups[0]["enable"] if self.groups else None
        self.result = {}
        self.delays = delays
        self.runs = []

    def arc_run(self, related, output, values, stored, sense, slew, load):
        self.runs.append((json.dumps(values, sort_keys=True), sense, slew, load))
        return {key: self.delays(values, sense, key, slew, load) for key in ("rise", "fall")}


def test_select_arc_is_non_unate_with_the_slower_state_per_point():
    # the A0 = 1 state is slower on rises at the reference point and the A1 = 1 state on falls,
    # and the order turns over at the smallest slew
    def delays(values, sense, key, slew, load):
        slow = (values["A1"] == 1) == (key == "fall")
        if slew == SLEWS[0]:
            slow = not slow
        delay = (2.0 if slow else 1.0) + load
        return delay, 10 * delay, 100 * delay

    table = Table("RMUX2", delays)
    arc = table.combinational("S", "Y")
    assert arc["sense"] == "non_unate"
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            for key in ("rise", "fall"):
                assert arc[f"cell_{key}"][i][j] == pytest.approx(2.0 + load)
                assert arc[f"{key}_transition"][i][j] == pytest.approx(10 * (2.0 + load))
                assert arc[f"{key}_power"][i][j] == pytest.approx(100 * (2.0 + load))


def test_data_arc_keeps_transition_of_the_slowest_state():
    # the slower state has the faster transition, and the table keeps the pair from one run
    # (the B = 1 state is slower on rises except at the largest load)
    def delays(values, sense, key, slew, load):
        slow = values["B"] == (1 if key == "rise" else 0)
        if load == LOADS[-1]:
            slow = not slow
        return (2.0, 0.1, 0.0) if slow else (1.0, 0.5, 0.0)

    table = Table("XSW2", delays)
    arc = table.combinational("A", "YA")
    assert arc["sense"] == "positive_unate"
    for key in ("rise", "fall"):
        assert arc[f"cell_{key}"] == [[pytest.approx(2.0)] * len(LOADS)] * len(SLEWS)
        assert arc[f"{key}_transition"] == [[pytest.approx(0.1)] * len(LOADS)] * len(SLEWS)


@pytest.mark.parametrize("cell, related, output, when", [
    ("RMUX2", "S", "Y", "WE"),
    ("CFGLAT", "D", "Q", "WE"),
    ("RMUX2", "A0", "Y", ""),
    ("RMUX4", "S1", "Y", "WE"),
    ("XSW2", "S", "YB", "WE"),
    ("XSW2", "B", "YA", ""),
    ("INV_X1", "A", "Y", ""),
])
def test_arc_from_the_latch_data_has_the_enable_as_its_condition(cell, related, output, when):
    table = Table(cell, lambda values, sense, key, slew, load: (1.0 + load, 0.1, 0.0))
    assert table.combinational(related, output)["when"] == when


def test_inverter_arc_is_negative_unate():
    table = Table("INV_X1", lambda values, sense, key, slew, load: (slew + load, slew, 0.0))
    arc = table.combinational("A", "Y")
    assert arc["sense"] == "negative_unate"
    assert arc["cell_rise"][4][0] == pytest.approx(SLEWS[4] + LOADS[0])
    assert len(table.runs) == 1 + len(SLEWS) * len(LOADS)


def test_table_refuses_a_missing_edge():
    table = Table("INV_X1", None)
    with pytest.raises(CharacteriseError, match="no fall edge"):
        table.table_arc("A", "Y", "negative_unate", "combinational", {"rise": [({}, {}, "negative_unate")]},
                        lambda state, slew, load: {})


# search of a constraint

def boundary(at):
    return lambda value: value >= at


def test_search_brackets_the_boundary():
    passing, failing = Table("CFGLAT", None).search(boundary(0.3), 0.28, 0.02)
    assert failing < 0.3 <= passing
    assert passing - failing < 0.02


def test_search_from_a_guess_above_the_boundary():
    passing, failing = Table("CFGLAT", None).search(boundary(-0.2), 0.1, 0.05)
    assert failing < -0.2 <= passing


class Latch(Table):
    """CFGLAT with every write answered by a given function of (new, lead, width)."""

    def __init__(self, answer):
        super().__init__("CFGLAT", None)
        self.vdd = VDD
        self.result = {"constraints": []}
        self.answer = answer

    def capture(self, group, new, related_slew, constrained_slew, lead=None, width=None, low=False, seen=None):
        return self.answer(new, lead, width)


@pytest.mark.parametrize("part, args", [("window", (0, 1)), ("window", (0, 0)), ("width", (False, 1))])
def test_search_refuses_a_failing_start(part, args):
    with pytest.raises(CharacteriseError, match="does not store"):
        Latch(lambda new, lead, width: Capture(False, 0.0, 0.28)).part(part, args)


@pytest.mark.parametrize("part, args", [("window", (0, 1)), ("width", (False, 0))])
def test_search_refuses_a_start_without_a_node_move(part, args):
    with pytest.raises(CharacteriseError, match="does not store"):
        Latch(lambda new, lead, width: Capture(True, 0.0, None)).part(part, args)


class Mux(Table):
    """RMUX2 whose select is stored from a lead that depends on A0, with the storage node moving at a given time."""

    def __init__(self, boundaries, moves):
        super().__init__("RMUX2", None)
        self.vdd = VDD
        self.boundaries, self.moves = boundaries, moves

    def capture(self, group, new, related_slew, constrained_slew, lead=None, width=None, low=False, seen=None):
        level = seen.values["A0"]
        return Capture(lead >= self.boundaries[level], 0.0, self.moves[level])


@pytest.mark.parametrize("moves", [{0: 0.3, 1: 0.2}, {0: 0.2, 1: 0.3}])
def test_window_takes_the_worse_state_at_every_point_in_either_order(moves):
    # A0 = 1 needs the longer setup, and so A0 = 0 the longer hold, whichever node moves first
    tables = Mux({0: 0.25, 1: 0.31}, moves).part("window", (0, 0))
    for i in range(3):
        for j in range(3):
            assert tables["setup"][i][j] - tables["setup_span"][i][j] < 0.31 <= tables["setup"][i][j]
            assert tables["hold"][i][j] - tables["hold_span"][i][j] <= -0.25 < tables["hold"][i][j]


def test_search_refuses_an_unbracketed_boundary():
    with pytest.raises(CharacteriseError, match="not bracketed"):
        Table("CFGLAT", None).search(boundary(-100.0), 0.28, 0.02)


# command line failures

def no_json(out, cell):
    return not (out / "tt" / f"{cell}.json").exists()


def test_missing_netlist(tmp_path):
    (tmp_path / "netlists").mkdir()
    done = characterise(tmp_path / "out", "INV_X1", netlists=tmp_path / "netlists")
    assert done.returncode == 1
    assert "no extracted netlist" in done.stderr
    assert no_json(tmp_path / "out", "INV_X1")


@pytest.mark.parametrize("model", ["nokit_hv_nmos", "sg13_lv_nmos"])
def test_unknown_device_model(tmp_path, model):
    # the characteriser loads the kit's hv models only, so an lv device is as unknown as a made-up one
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    text = (EXTRACTED / "INV_X1.spice").read_text()
    assert "sg13_hv_nmos" in text
    (netlists / "INV_X1.spice").write_text(text.replace("sg13_hv_nmos", model))
    done = characterise(tmp_path / "out", "INV_X1", netlists=netlists)
    assert done.returncode == 1
    assert "INV_X1 at tt" in done.stderr and model in done.stderr
    assert no_json(tmp_path / "out", "INV_X1")


def test_corner_not_in_limits(tmp_path):
    done = characterise(tmp_path / "out", "INV_X1", corner="fs")
    assert done.returncode == 1
    assert "no corner fs" in done.stderr
    assert no_json(tmp_path / "out", "INV_X1")


# corners of the configuration and the locked limits it includes

def test_corners_follow_the_include():
    corners = read_corners(CONFIG, ["tt", "ss", "ff"], ROOT)
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("tt", "tt", 3.3, 25.0), ("ss", "ss", 3.0, 125.0), ("ff", "ff", 3.6, -40.0)]
    assert [corner.name for corner in read_corners(CONFIG, ["ff", "tt"], ROOT)] == ["ff", "tt"]
    with pytest.raises(CharacteriseError, match="no corner fs"):
        read_corners(CONFIG, ["tt", "fs"], ROOT)


def write(path, text):
    path.write_text(text)
    return path


def test_corners_refuse_a_broken_include(tmp_path):
    text = CONFIG.read_text()
    include = 'include = "signoff/ixrow33.limits.toml"'
    assert text.count(include) == 1

    absent = tmp_path / "absent.toml"
    absent.write_text(text.replace(include, 'include = "signoff/absent.limits.toml"'))
    with pytest.raises(FileNotFoundError, match="absent.limits.toml"):
        read_corners(absent, ["tt"], ROOT)

    # a corner of the configuration's own beside those of the limits
    hot = '\n[[corner]]\nname = "hot"\nprocess = "tt"\nvdd = 3.3\ntemp = 125\n'
    assert read_corners(write(tmp_path / "hot.toml", text + hot), ["hot"], ROOT)[0].temp == 125.0

    twice = write(tmp_path / "twice.toml", text + hot.replace('"hot"', '"ss"'))
    with pytest.raises(CharacteriseError, match="corner ss given twice"):
        read_corners(twice, ["ss"], ROOT)

    loop = tmp_path / "loop.toml"
    loop.write_text(text.replace(include, f'include = ["signoff/ixrow33.limits.toml", "{loop}"]'))
    with pytest.raises(CharacteriseError, match="included twice"):
        read_corners(loop, ["tt"], ROOT)

    garbled = write(tmp_path / "garbled.toml", text + hot.replace("vdd = 3.3", "vdd = 3.3.0"))
    with pytest.raises(ValueError):
        read_corners(garbled, ["hot"], ROOT)

    no_temp = write(tmp_path / "no_temp.toml", text + hot.replace("temp = 125\n", ""))
    with pytest.raises(CharacteriseError, match="a corner has no temp"):
        read_corners(no_temp, ["hot"], ROOT)

    done = characterise(tmp_path / "out", "INV_X1", corner="ff", limits=absent)
    assert done.returncode == 1 and "absent.limits.toml" in done.stderr
    assert not (tmp_path / "out" / "ff" / "INV_X1.json").exists()


def test_budget_exceeded(tmp_path):
    done = characterise(tmp_path / "out", "INV_X1", budget=10)
    assert done.returncode == 1
    assert "exceed the budget of 10" in done.stderr
    assert no_json(tmp_path / "out", "INV_X1")


def test_budget_just_short_and_just_met(tmp_path):
    count = RUNS["INV_X1"]
    short = characterise(tmp_path / "short", "INV_X1", budget=count - 1)
    assert short.returncode == 1
    assert f"tt: {count} transient runs exceed the budget of {count - 1}" in short.stderr
    assert no_json(tmp_path / "short", "INV_X1")
    met = characterise(tmp_path / "met", "INV_X1", budget=count)
    assert met.returncode == 0, met.stderr
    assert not no_json(tmp_path / "met", "INV_X1")


def test_lef_without_the_macro(tmp_path):
    done = characterise(tmp_path / "out", "INV_X1", lef=CASES / "no_inv.lef")
    assert done.returncode == 1
    assert "no MACRO" in done.stderr and "INV_X1" in done.stderr
    assert no_json(tmp_path / "out", "INV_X1")


# second simulations

def run_deck(name, folder, cell="INV_X1", text=None):
    if text is None:
        shutil.copy(CASES / name, folder / name)
    else:
        (folder / name).write_text(text)
    shutil.copy(CASES / "spiceinit", folder / ".spiceinit")
    shutil.copy(EXTRACTED / f"{cell}.spice", folder / f"{cell}.spice")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=environment())
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def inverter_deck(tmp_path_factory):
    return run_deck("inv_delay.spice", tmp_path_factory.mktemp("inv_delay"))


@pytest.fixture(scope="module")
def latch_deck(tmp_path_factory):
    return run_deck("cfglat_window.spice", tmp_path_factory.mktemp("cfglat_window"), cell="CFGLAT")


def measure(text, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    assert found, f"no measure {name} in the ngspice output"
    return float(found.group(1))


@pytest.mark.parametrize("name", ["inv_delay.spice", "inv_leakage.spice", "inv_leakage_gmin.spice",
                                  "cfglat_window.spice"])
def test_decks_use_the_characteriser_models(name):
    lines = (CASES / name).read_text().splitlines()
    for library, section in MODELS:
        assert f".lib {library} {section.format(process='tt')}" in lines
    assert ".temp 25" in lines
    assert "vvdd vdd 0 3.3" in lines


def test_inverter_delay_against_a_deck(library, inverter_deck):
    rise, fall = measure(inverter_deck, "rise_delay") * 1e9, measure(inverter_deck, "fall_delay") * 1e9
    arc = library.results["INV_X1"]["arcs"][0]
    i, j = SLEWS.index(0.25), LOADS.index(0.015)
    assert arc["cell_rise"][i][j] == pytest.approx(rise, rel=0.02)
    assert arc["cell_fall"][i][j] == pytest.approx(fall, rel=0.02)
    assert abs(rise - fall) > 0.02 * max(rise, fall)


def test_inverter_transition_against_a_deck(library, inverter_deck):
    rise, fall = measure(inverter_deck, "rise_slew") * 1e9, measure(inverter_deck, "fall_slew") * 1e9
    arc = library.results["INV_X1"]["arcs"][0]
    i, j = SLEWS.index(0.25), LOADS.index(0.015)
    assert arc["rise_transition"][i][j] == pytest.approx(rise, rel=0.02)
    assert arc["fall_transition"][i][j] == pytest.approx(fall, rel=0.02)
    assert abs(rise - fall) > 0.02 * max(rise, fall)


def test_inverter_energy_against_a_deck(library, inverter_deck):
    # the deck integrates the supply current over each input ramp and the 5.4 ns after it
    window_ns = ramp(0.25) + 5.4
    result = library.results["INV_X1"]
    leakage_pj = result["cell_leakage"] * 1e-12 * window_ns * 1e-9 * 1e12
    fall = -measure(inverter_deck, "fall_charge") * VDD * 1e12 - leakage_pj
    rise = -measure(inverter_deck, "rise_charge") * VDD * 1e12 - leakage_pj - 0.015 * VDD * VDD
    arc = result["arcs"][0]
    i, j = SLEWS.index(0.25), LOADS.index(0.015)
    assert arc["rise_power"][i][j] == pytest.approx(rise, rel=0.02)
    # a falling output draws only crowbar current from VDD, which leaves a small and noisy figure
    assert arc["fall_power"][i][j] == pytest.approx(fall, rel=0.2)

    # the two edges differ enough that a swap of them fails the comparisons above
    assert fall > 0
    assert arc["rise_power"][i][j] != pytest.approx(fall, rel=0.2)
    assert arc["fall_power"][i][j] != pytest.approx(rise, rel=0.2)


# the characteriser takes leakage at the default gmin, which the PSP devices do not see
@pytest.mark.parametrize("deck", ["inv_leakage.spice", "inv_leakage_gmin.spice"])
def test_inverter_leakage_against_a_deck(library, tmp_path, deck):
    text = run_deck(deck, tmp_path)
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            rows[float(words[1])] = (float(words[2]), float(words[3]))
    assert 0.0 in rows, "no row at A = 0 in the ngspice output"
    current, output = rows[0.0]
    assert output == pytest.approx(VDD, abs=0.01)
    leakage = {entry["when"]: entry["value"] for entry in library.results["INV_X1"]["leakage"]}
    assert leakage["!A"] == pytest.approx(-current * VDD * 1e12, rel=0.05)
    assert -current > 0


# leakage at ff, where the default solver stalls and KLU takes over

FAST_STATE = "D=1 CLK=0 with slave at 1 with master at 0"


@pytest.fixture(scope="module")
def fast_flop():
    path = CHAR / "ff" / "CFGDFF.json"
    if not (CHAR / ".done").is_file() or not path.is_file():
        pytest.fail(f"{path} is missing; make characterise writes it")
    return json.loads(path.read_text())


def fast_leakage(folder, solvers):
    script = "\n".join([
        "import json, sys",
        "from pathlib import Path",
        "from ixrowdecks import characterise",
        f"characterise.LEAKAGE_SOLVERS = {solvers!r}",
        f"corner = characterise.read_corners({str(CONFIG)!r}, ['ff'], Path({str(ROOT)!r}))[0]",
        f"spec = json.loads(Path({str(CELLS)!r}).read_text())['CFGDFF']",
        f"job = characterise.Job('CFGDFF', spec, corner, Path({str(EXTRACTED / 'CFGDFF.spice')!r}),",
        f"                       Path({str(folder)!r}), {str(PDK_ROOT)!r})",
        "try:",
        "    power = characterise.Bench(job).leakage({'D': 1, 'CLK': 0}, {'slave': 1, 'master': 0})[0]",
        "except characterise.CharacteriseError as error:",
        "    sys.exit(str(error))",
        "print(f'power {power}')"])
    return subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                          env=environment())


def test_default_solver_alone_finds_no_operating_point_at_ff(tmp_path):
    alone = fast_leakage(tmp_path / "alone", ("",))
    assert alone.returncode == 1, alone.stdout + alone.stderr
    assert f"CFGDFF: no operating point in state {FAST_STATE}" in alone.stderr
    both = fast_leakage(tmp_path / "both", ("", " klu"))
    assert both.returncode == 0, both.stdout + both.stderr
    assert re.search(r"^power \d", both.stdout, re.M), both.stdout


def test_flip_flop_leakage_at_ff_against_a_deck(fast_flop, tmp_path):
    text = run_deck("cfgdff_leakage_ff.spice", tmp_path, cell="CFGDFF")
    assert "transient op" not in text.lower(), text
    supplied, returned = map(float, re.search(r"^leakage (\S+) (\S+)$", text, re.M).groups())
    slave, master, q = map(float, re.search(r"^levels (\S+) (\S+) (\S+)$", text, re.M).groups())
    assert slave == pytest.approx(3.6, abs=0.01) and abs(master) < 0.01 and abs(q) < 0.01, text
    assert returned == pytest.approx(supplied, rel=0.05)
    states = {(state["inputs"]["D"], state["inputs"]["CLK"], state["stored"]["IQ"]): state["value"]
              for state in fast_flop["leakage_states"]}
    assert states[1, 0, 0] == pytest.approx(supplied * 3.6 * 1e12, rel=0.02)

    # the other stored bit leaks enough more or less that a swapped node level fails the comparison
    assert states[1, 0, 1] != pytest.approx(supplied * 3.6 * 1e12, rel=0.1)


def oxide(device):
    """Oxide thickness in m and relative permittivity from the device's PSP card."""
    found = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_{device}_toxo'\s+epsroxo\s*=\s*([0-9.]+)",
                      PARAMETERS.read_text())
    assert found, f"no toxo for sg13g2_hv_{device} in {PARAMETERS}"
    return float(found.group(1)), float(found.group(2))


def test_inverter_capacitance_against_device_sizes(library):
    # oxide thickness and permittivity of the kit's hv PSP cards; the tt section of the corner library sets
    # both thickness factors to 1.0
    assert oxide("nmos") == (7.4256e-9, 3.9)
    assert oxide("pmos") == (6.945e-9, 3.9)

    # gate overlap at pre_layout=0, as extracted, is 53.866 nm a side for nmos and 10.71 nm for pmos
    devices = {"nmos": (1.32e-6, 0.45e-6, 6.3866e-8 - 1e-8), "pmos": (1.78e-6, 0.40e-6, 3.471e-8 - 2.4e-8)}
    calculated = 0.0
    for device, (width, length, overlap) in devices.items():
        thickness, permittivity = oxide(device)
        area_cap = 8.8541878e-12 * permittivity / thickness
        # the drain side counts twice, because Y swings against A
        calculated += area_cap * width * (length + 3 * overlap)
    calculated_pf = calculated * 1e12
    assert calculated_pf == pytest.approx(7.58e-3, rel=0.01)
    measured = library.results["INV_X1"]["pins"]["A"]["capacitance"]
    assert 1 / 1.5 < measured / calculated_pf < 1.5


# leads and widths of cfglat_window.spice, in ns, at an enable slew of 0.25 ns
LATE_LEAD, EARLY_LEAD = 0.15, 0.30
NARROW, WIDE = 0.12, 0.35


def between(index, value):
    """The two neighbouring positions of value in an index and the share of the way from the first."""
    for k in range(len(index) - 1):
        if index[k] <= value <= index[k + 1]:
            return k, (value - index[k]) / (index[k + 1] - index[k])
    raise AssertionError(f"{value} lies outside {index}")


def interpolated(entry, key, related, constrained=None):
    """A constraint table read between its grid points, as a timing tool reads it."""
    i, s = between(entry["index_1"], related)
    rows = entry[key]
    if constrained is None:
        return rows[i] + s * (rows[i + 1] - rows[i])
    j, t = between(entry["index_2"], constrained)
    low = rows[i][j] + t * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + t * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + s * (high - low)


def test_latch_window_against_a_deck(library, latch_deck):
    # D rising 0.15 ns before the enable closes leaves Q low throughout, and 0.30 ns before it is stored;
    # the deck's slews (0.25 and 0.1 ns) lie between the grid points
    assert measure(latch_deck, "late_peak") < VDD / 2
    assert measure(latch_deck, "late_end") < VDD / 2
    assert measure(latch_deck, "early_end") > VDD / 2
    result = library.results["CFGLAT"]
    setup = interpolated(constraint(result, "setup_falling"), "rise_constraint", 0.25, 0.1)
    hold = interpolated(constraint(result, "hold_falling"), "rise_constraint", 0.25, 0.1)
    assert LATE_LEAD < setup <= EARLY_LEAD
    assert -EARLY_LEAD < hold <= -LATE_LEAD


def test_latch_pulse_width_against_a_deck(library, latch_deck):
    # the narrow pulse leaves each old bit in place, the wide one stores both new bits
    assert measure(latch_deck, "narrow_up_end") < VDD / 2
    assert measure(latch_deck, "narrow_down_end") > VDD / 2
    assert measure(latch_deck, "wide_up_end") > VDD / 2
    assert measure(latch_deck, "wide_down_end") < VDD / 2
    width = constraint(library.results["CFGLAT"], "min_pulse_width")
    assert NARROW < interpolated(width, "rise_constraint", 0.25) <= WIDE


# run count and the latch

def test_run_count(library):
    total = re.search(r"^tt: (\d+) transient runs \(budget 3000\), (\d+) operating points$", library.stdout, re.M)
    assert total, library.stdout
    counts = {cell: result["transient_runs"] for cell, result in library.results.items()}
    points = {cell: result["operating_points"] for cell, result in library.results.items()}
    assert counts == RUNS

    # the tie cells add one operating point each and no transient run
    lines = {found.group(1): (int(found.group(2)), int(found.group(3))) for found in
             re.finditer(r"^tt (\w+): (\d+) transient runs, (\d+) operating points", library.stdout, re.M)}
    assert set(lines) == set(RUNS) | {"TIEHI", "TIELO"}
    assert lines["TIEHI"] == lines["TIELO"] == (0, 1)
    assert int(total.group(1)) == sum(counts.values()) == sum(runs for runs, _ in lines.values())
    assert int(total.group(2)) == sum(points.values()) + 2 == sum(ops for _, ops in lines.values())
    for cell, count in counts.items():
        assert f"tt {cell}: {count} transient runs, {points[cell]} operating points" in library.stdout
        assert points[cell] > 0


def constraint(result, kind):
    found = [entry for entry in result["constraints"] if entry["type"] == kind]
    assert len(found) == 1
    return found[0]


def test_latch_write_window(library):
    result = library.results["CFGLAT"]
    setup = constraint(result, "setup_falling")
    hold = constraint(result, "hold_falling")
    for key in ("rise_constraint", "fall_constraint"):
        assert len(setup[key]) == len(setup["index_1"]) == len(hold[key])
        for setup_row, hold_row in zip(setup[key], hold[key]):
            for before, after in zip(setup_row, hold_row):
                assert after > -before

        # a slow enable closes the latch well after its 50 % point, so setup may reach zero there, but not
        # behind a fast one
        assert all(before > 0 for before in setup[key][0])


def test_latch_pulse_width(library):
    width = constraint(library.results["CFGLAT"], "min_pulse_width")
    assert len(width["rise_constraint"]) == len(width["index_1"])
    assert all(value > 0 for value in width["rise_constraint"])


def test_latch_leakage(library):
    result = library.results["CFGLAT"]
    entries = result["leakage"]
    conditions = [entry["when"] for entry in entries]
    assert len(conditions) == len(set(conditions)) == 6
    values = [entry["value"] for entry in entries]
    assert all(math.isfinite(value) and value > 0 for value in values)
    assert result["cell_leakage"] == pytest.approx(sum(values) / len(values), rel=1e-9)
    for when in conditions:
        terms = set(when.split("&"))
        if "WE" in terms:
            assert ("D" in terms) == ("Q" in terms)


# setup and hold over both slews, against cfglat_setup_hold.spice and cfgdff_setup_hold.spice

# the deck places each D edge this far on either side of the characterised setup or hold, around an enable fall or
# a clock rise at 5 ns with a slew of 0.4 ns, for both D edges at D slews of 0.05 and 1.5 ns
MARGIN = 0.025
ENABLE_SLEW = 0.4
CLOCK_SLEW = 0.4
EDGE_NS = 5.0
DATA_POINTS = [(edge, slew) for edge in ("rise", "fall") for slew in (0.05, 1.5)]
Window = namedtuple("Window", "deck placeholder related related_slew setup hold")
WINDOWS = {
    "CFGLAT": Window("cfglat_setup_hold.spice", "latches", "we", ENABLE_SLEW, "setup_falling", "hold_falling"),
    "CFGDFF": Window("cfgdff_setup_hold.spice", "flops", "clk", CLOCK_SLEW, "setup_rising", "hold_rising"),
}


def window_deck_text(cell, result):
    """The setup and hold deck with the D edge of each instance placed around the characterised value."""
    window = WINDOWS[cell]
    instances, measures = [], []
    for kind in (window.setup, window.hold):
        for edge, slew in DATA_POINTS:
            value = window_values(result, kind, edge, slew, window.related_slew)[0]
            duration = slew / 0.6
            old, new = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
            for side, shift in (("lo", -MARGIN), ("hi", MARGIN)):
                name = deck_name(kind[0], edge, slew) + side
                middle = EDGE_NS - (value + shift) if kind.startswith("setup") else EDGE_NS + value + shift
                start = middle - duration / 2
                instances += [f"v{name} {name} 0 pwl(0 {old:g} {start:.6f}n {old:g} {start + duration:.6f}n {new:g})",
                              f"x{name} {name} {window.related} q{name} vdd vss {cell}", f"c{name} q{name} 0 1f"]
                measures.append(f".meas tran {name}_end find v(q{name}) at=12.5n")
                if kind.startswith("hold"):
                    measures.append(f".meas tran {name}_peak {'max' if edge == 'rise' else 'min'} v(q{name}) "
                                    f"from=3n to=13n")
    text = (CASES / window.deck).read_text().replace(f"{{{window.placeholder}}}", "\n".join(instances))
    return text.replace("{measures}", "\n".join(measures))


@pytest.fixture(scope="module", params=sorted(WINDOWS))
def window_deck(request, library, tmp_path_factory):
    cell = request.param
    result = library.results[cell]
    deck = WINDOWS[cell].deck
    found = run_deck(deck, tmp_path_factory.mktemp(Path(deck).stem), cell=cell, text=window_deck_text(cell, result))
    return cell, result, found


def deck_name(kind, edge, slew):
    return f"{kind}{edge[0]}{'fast' if slew < 1 else 'slow'}"


def stores_new(text, name, edge):
    end = measure(text, f"{name}_end")
    return end > VDD / 2 if edge == "rise" else end < VDD / 2


def disturbed(text, name, edge):
    peak = measure(text, f"{name}_peak")
    return stores_new(text, name, edge) or (peak > VDD / 2 if edge == "rise" else peak < VDD / 2)


def window_values(result, kind, edge, slew, related_slew):
    entry = constraint(result, kind)
    i = entry["index_1"].index(related_slew)
    other_edge = "fall" if edge == "rise" else "rise"
    other_slew = 1.5 if slew < 1 else 0.05
    table, swapped = entry[f"{edge}_constraint"], entry[f"{other_edge}_constraint"]
    return (table[i][entry["index_2"].index(slew)], swapped[i][entry["index_2"].index(slew)],
            table[i][entry["index_2"].index(other_slew)])


@pytest.mark.parametrize("edge, slew", DATA_POINTS)
def test_setup_against_a_deck(window_deck, edge, slew):
    cell, result, found = window_deck
    name = deck_name("s", edge, slew)
    assert not stores_new(found, f"{name}lo", edge)
    assert stores_new(found, f"{name}hi", edge)

    # a swap of the edges or a table that ignores the data slew would land outside the deck's pair
    value, swapped, other_slew = window_values(result, WINDOWS[cell].setup, edge, slew, WINDOWS[cell].related_slew)
    assert abs(swapped - value) > MARGIN
    assert abs(other_slew - value) > MARGIN


@pytest.mark.parametrize("edge, slew", DATA_POINTS)
def test_hold_against_a_deck(window_deck, edge, slew):
    cell, result, found = window_deck
    name = deck_name("h", edge, slew)
    assert disturbed(found, f"{name}lo", edge)
    assert not disturbed(found, f"{name}hi", edge)

    value, swapped, other_slew = window_values(result, WINDOWS[cell].hold, edge, slew, WINDOWS[cell].related_slew)
    assert abs(swapped - value) > MARGIN
    assert abs(other_slew - value) > MARGIN


# pulse width at its value and at half of it, against cfglat_width.spice

def enable_pulse(width, slew=ENABLE_SLEW):
    """The enable closes at 0.2 ns, then opens through 50 % at 2 ns for width, turning back at the ramp's
    rate before the rail when the pulse is narrower than the ramp."""
    duration = slew / 0.6
    points = [(0.0, VDD), (0.2, VDD), (0.2 + 0.1 / 0.6, 0.0), (2.0 - duration / 2, 0.0)]
    if width >= duration:
        points += [(2.0 + duration / 2, VDD), (2.0 + width - duration / 2, VDD), (2.0 + width + duration / 2, 0.0)]
    else:
        points += [(2.0 + width / 2, VDD * (0.5 + width / (2 * duration))), (2.0 + width + duration / 2, 0.0)]
    return " ".join(f"{time:.7g}n {level:.7g}" for time, level in points)


def test_enable_pulse_keeps_its_mid_points():
    for width in (0.1, 1.0):
        words = enable_pulse(width).split()
        times = [float(word[:-1]) for word in words[0::2]]
        levels = [float(word) for word in words[1::2]]
        assert crossing(times, levels, VDD / 2, 1.0, True, "open") == pytest.approx(2.0, abs=1e-6)
        assert crossing(times, levels, VDD / 2, 2.0, False, "close") == pytest.approx(2.0 + width, abs=1e-6)


def test_pulse_width_against_a_deck(library, tmp_path):
    entry = constraint(library.results["CFGLAT"], "min_pulse_width")
    width = entry["rise_constraint"][entry["index_1"].index(ENABLE_SLEW)]
    text = (CASES / "cfglat_width.spice").read_text()
    text = text.replace("{full}", enable_pulse(width)).replace("{half}", enable_pulse(width / 2))
    found = run_deck("cfglat_width.spice", tmp_path, cell="CFGLAT", text=text)
    assert measure(found, "full_up_end") > VDD / 2
    assert measure(found, "full_down_end") < VDD / 2
    assert measure(found, "half_up_end") < VDD / 2
    assert measure(found, "half_down_end") > VDD / 2


# input energy, against cfglat_input_energy.spice

def test_input_energy_against_a_deck(library, tmp_path):
    found = run_deck("cfglat_input_energy.spice", tmp_path, cell="CFGLAT")
    result = library.results["CFGLAT"]
    leakage_pj = result["cell_leakage"] * 1e-12 * (ramp(0.25) + 5.4) * 1e-9 * 1e12
    states = {}
    for state in ("low", "high"):
        low, high = measure(found, f"{state}_q_min"), measure(found, f"{state}_q_max")
        assert high - low < 0.1 * VDD
        states[state] = tuple(-measure(found, f"{state}_{edge}_charge") * VDD * 1e12 - leakage_pj
                              for edge in ("rise", "fall"))

    # the table keeps the stored bit with the larger sum of the two edges
    rise, fall = max(states.values(), key=sum)
    power = [entry for entry in result["input_power"] if entry["pin"] == "D"]
    assert len(power) == 1
    i = power[0]["index_1"].index(0.25)
    assert power[0]["rise_power"][i] == pytest.approx(rise, rel=0.03)
    assert power[0]["fall_power"][i] == pytest.approx(fall, rel=0.03)

    # a rising D gives charge back to VDD through the gate overlaps, and a falling D draws it again
    assert rise < 0 < fall


@pytest.mark.parametrize("name", ["cfglat_setup_hold.spice", "cfglat_width.spice", "cfglat_input_energy.spice",
                                  "cfgdff_clock_q.spice", "cfgdff_setup_hold.spice", "cfgdff_width.spice"])
def test_new_decks_use_the_characteriser_models(name):
    lines = (CASES / name).read_text().splitlines()
    for library_name, section in MODELS:
        assert f".lib {library_name} {section.format(process='tt')}" in lines
    assert ".temp 25" in lines
    supplies = [line for line in lines if re.match(r"vvdd\w* vdd\w* 0 ", line)]
    assert supplies and all(line.endswith(" 3.3") for line in supplies)


def test_input_power_on_every_storage_cell_input(library):
    # XSW2's A and B never toggle without moving an output, so their energy is all in the arcs
    for cell, result in library.results.items():
        pins = sorted(entry["pin"] for entry in result["input_power"])
        expected = sorted(spec(cell)["inputs"]) if storage_groups(spec(cell)) else []
        if cell == "XSW2":
            expected = ["S", "WE"]
        assert pins == expected, cell
        assert all(quiet_states(spec(cell), pin, spec(cell)["inputs"]) for pin in pins), cell
        for entry in result["input_power"]:
            assert entry["index_1"] == SLEWS
            assert len(entry["rise_power"]) == len(entry["fall_power"]) == len(SLEWS)
            assert all(math.isfinite(value) for value in entry["rise_power"] + entry["fall_power"])


def liberty_numbers(group, name):
    return [parse_numbers(row, "check.lib", group.line) for row in group.values(name)]


def test_liberty_reads_the_new_tables(library, tmp_path):
    cells = {cell: spec(cell) for cell in RUNS}
    (tmp_path / "cells.json").write_text(json.dumps(cells))
    out = tmp_path / "lib.lib"
    results = [str(library.out / "tt" / f"{cell}.json") for cell in RUNS]
    done = subprocess.run([sys.executable, "-m", "ixrowdecks.liberty", "--cells", str(tmp_path / "cells.json"),
                           "--corner", "tt", "--process", "tt", "--vdd", "3.3", "--temp", "25", "--name", "check",
                           "--out", str(out), "--slowest", *results, "--", *results],
                          cwd=ROOT, capture_output=True, text=True, env=environment())
    assert done.returncode == 0, done.stderr
    parsed = read_liberty(out)
    templates = {group.args[0]: group for group in parsed.children("lu_table_template")}
    templates.update({group.args[0]: group for group in parsed.children("power_lut_template")})
    latch = next(group for group in parsed.children("cell") if group.args == ["CFGLAT"])
    result = library.results["CFGLAT"]
    for kind in ("setup_falling", "hold_falling"):
        timing = next(group for group in latch.child("pin", "D").children("timing")
                      if group.attributes["timing_type"] == kind)
        entry = constraint(result, kind)
        for key in ("rise_constraint", "fall_constraint"):
            table = timing.children(key)[0]
            template = templates[table.args[0]]
            assert template.attributes["variable_1"] == "related_pin_transition"
            assert template.attributes["variable_2"] == "constrained_pin_transition"
            assert liberty_numbers(table, "index_1") == [pytest.approx(entry["index_1"])]
            assert liberty_numbers(table, "index_2") == [pytest.approx(entry["index_2"])]
            assert liberty_numbers(table, "values") == [pytest.approx(row, rel=1e-5) for row in entry[key]]
    power = latch.child("pin", "D").children("internal_power")
    assert len(power) == 1
    entry = next(entry for entry in result["input_power"] if entry["pin"] == "D")
    for key in ("rise_power", "fall_power"):
        table = power[0].children(key)[0]
        assert templates[table.args[0]].attributes["variable_1"] == "input_transition_time"
        assert liberty_numbers(table, "values") == [pytest.approx(entry[key], rel=1e-5, abs=1e-9)]


# the flip-flop, against cfgdff_clock_q.spice, cfgdff_setup_hold.spice and cfgdff_width.spice

def test_flip_flop_clock_to_q_against_a_deck(library, tmp_path):
    found = run_deck("cfgdff_clock_q.spice", tmp_path, cell="CFGDFF")
    result = library.results["CFGDFF"]
    (arc,) = result["arcs"]
    assert (arc["related"], arc["type"]) == ("CLK", "rising_edge")
    i, j = SLEWS.index(0.25), LOADS.index(0.015)
    for key in ("rise", "fall"):
        delay, slew = measure(found, f"{key}_delay") * 1e9, measure(found, f"{key}_slew") * 1e9
        assert arc[f"cell_{key}"][i][j] == pytest.approx(delay, rel=0.02)
        assert arc[f"{key}_transition"][i][j] == pytest.approx(slew, rel=0.02)

    # the energy of each edge leaves out the clock's fall, and the rise the load's charge
    leakage_pj = result["cell_leakage"] * 1e-12 * (ramp(0.25) + 5.4) * 1e-9 * 1e12
    rise = -measure(found, "rise_charge") * VDD * 1e12 - leakage_pj - 0.015 * VDD * VDD
    fall = -measure(found, "fall_charge") * VDD * 1e12 - leakage_pj
    assert arc["rise_power"][i][j] == pytest.approx(rise, rel=0.03)
    assert arc["fall_power"][i][j] == pytest.approx(fall, rel=0.03)

    # a swap of the edges would fail the comparisons above
    assert abs(arc["cell_rise"][i][j] - arc["cell_fall"][i][j]) > 0.05 * arc["cell_fall"][i][j]
    assert abs(arc["rise_transition"][i][j] - arc["fall_transition"][i][j]) > 0.05 * arc["fall_transition"][i][j]


def clock_pulse(width, low, slew=CLOCK_SLEW):
    """A first pulse from 0.2 to 0.7 ns, then a high pulse, or a low one after the clock rises again at
    1.2 ns, through 50 % at 3 ns for width; one narrower than its ramp turns back at the ramp's rate."""
    fast, duration = 0.1 / 0.6, slew / 0.6
    rest, away = (VDD, 0.0) if low else (0.0, VDD)
    points = [(0.0, 0.0), (0.2 - fast / 2, 0.0), (0.2 + fast / 2, VDD), (0.7 - fast / 2, VDD), (0.7 + fast / 2, 0.0)]
    if low:
        points += [(1.2 - fast / 2, 0.0), (1.2 + fast / 2, VDD)]
    points.append((3.0 - duration / 2, rest))
    if width >= duration:
        points += [(3.0 + duration / 2, away), (3.0 + width - duration / 2, away), (3.0 + width + duration / 2, rest)]
    else:
        reach = VDD * width / (2 * duration)
        points += [(3.0 + width / 2, VDD / 2 - reach if low else VDD / 2 + reach), (3.0 + width + duration / 2, rest)]
    return " ".join(f"{time:.7g}n {level:.7g}" for time, level in points)


@pytest.mark.parametrize("low", [False, True])
def test_clock_pulse_keeps_its_mid_points(low):
    for width in (0.1, 1.0):
        words = clock_pulse(width, low).split()
        times = [float(word[:-1]) for word in words[0::2]]
        levels = [float(word) for word in words[1::2]]
        assert crossing(times, levels, VDD / 2, 2.5, not low, "first") == pytest.approx(3.0, abs=1e-6)
        assert crossing(times, levels, VDD / 2, 3.0 + 1e-6, low, "second") == pytest.approx(3.0 + width, abs=1e-6)


def test_flip_flop_pulse_widths_against_a_deck(library, tmp_path):
    entry = constraint(library.results["CFGDFF"], "min_pulse_width")
    i = entry["index_1"].index(CLOCK_SLEW)
    high, low = entry["rise_constraint"][i], entry["fall_constraint"][i]
    text = (CASES / "cfgdff_width.spice").read_text()
    for name, width, is_low in (("high_full", high, False), ("high_half", high / 2, False),
                                ("low_full", low, True), ("low_half", low / 2, True)):
        text = text.replace(f"{{{name}}}", clock_pulse(width, is_low))
    found = run_deck("cfgdff_width.spice", tmp_path, cell="CFGDFF", text=text)
    for pulse in ("high", "low"):
        assert measure(found, f"{pulse}_full_up_end") > VDD / 2, pulse
        assert measure(found, f"{pulse}_full_down_end") < VDD / 2, pulse
        assert measure(found, f"{pulse}_half_up_end") < VDD / 2, pulse
        assert measure(found, f"{pulse}_half_down_end") > VDD / 2, pulse


def test_flip_flop_tables(library):
    result = library.results["CFGDFF"]
    assert [entry["type"] for entry in result["constraints"]] == ["setup_rising", "hold_rising", "min_pulse_width"]
    for kind in ("setup_rising", "hold_rising"):
        entry = constraint(result, kind)
        assert (entry["pin"], entry["related"]) == ("D", "CLK")
        assert entry["index_1"] == entry["index_2"] == [0.05, 0.4, 1.5]
    width = constraint(result, "min_pulse_width")
    assert (width["pin"], width["related"]) == ("CLK", "CLK")
    assert all(value > 0 for key in ("rise_constraint", "fall_constraint") for value in width[key])

    # the capture window is open for a positive time at every point
    setup, hold = constraint(result, "setup_rising"), constraint(result, "hold_rising")
    for key in ("rise_constraint", "fall_constraint"):
        for setup_row, hold_row in zip(setup[key], hold[key]):
            for before, after in zip(setup_row, hold_row):
                assert before + after > 0


def test_flip_flop_leakage(library):
    result = library.results["CFGDFF"]
    conditions = [entry["when"] for entry in result["leakage"]]
    assert len(conditions) == len(set(conditions)) == 8
    assert {frozenset(when.split("&")) for when in conditions} == {
        frozenset(f"{'' if level else '!'}{pin}" for pin, level in zip(("D", "CLK", "Q"), levels))
        for levels in itertools.product((0, 1), repeat=3)}
    values = [entry["value"] for entry in result["leakage"]]
    assert all(math.isfinite(value) and value > 0 for value in values)
    assert result["cell_leakage"] == pytest.approx(sum(values) / len(values), rel=1e-9)


def test_complements_are_the_inverters_that_a_store_drives():
    netlist = Path(__file__).parent / "cases" / "char" / "complements.spice"
    assert complements(netlist, "CELL", ["store"]) == {"store": ["fb"]}
    assert complements(netlist, "CELL", ["store", "fb"]) == {"store": [], "fb": ["Q"]}
    assert complements(netlist, "OTHER", ["store"]) == {"store": ["out"]}


def test_leakage_states_keep_the_order_of_the_parts():
    # workers finish in any order, and the Liberty must not change with it
    outcomes = {"leakage10": {"value": ["k"]}, "arc-A-Y": {"value": "arc"}, "leakage2": {"value": ["c", "d"]},
                "leakage0": {"value": ["a"]}, "leakage9": {"value": ["j"]}}
    assert leakage_entries(outcomes) == ["a", "c", "d", "j", "k"]
    assert leakage_entries(dict(reversed(list(outcomes.items())))) == ["a", "c", "d", "j", "k"]
