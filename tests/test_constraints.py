import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from ixrowdecks.characterise import (CLOCK_REST_NS, RESOLUTION_NS, SEARCH_RUNS, SLEWS, CharacteriseError,
                                     Characteriser, Wave, check_spec, extrapolate, follows, greatest_energy,
                                     leakage_states, next_argument, pin_capacitance, quiet_states, ramp,
                                     storage_groups, widest, window_states)
from ixrowdecks.verilog import Library, _pins

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "ixrow33.json"
LIMITS = ROOT / "signoff" / "ixrow33.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef" / "ixrow33.lef"
VDD = 3.3


def spec(cell):
    return json.loads(CELLS.read_text())[cell]


class Searcher(Characteriser):
    def __init__(self):
        self.job = SimpleNamespace(cell="CFGLAT")


def counted(at):
    calls = []

    def experiment(value):
        calls.append(value)
        return value >= at
    return experiment, calls


# search

def test_next_argument_steps_out_then_halves():
    assert next_argument([0.3], [], 0.05) == pytest.approx(0.25)
    assert next_argument([], [0.3], 0.05) == pytest.approx(0.35)
    assert next_argument([0.4, 0.5], [0.1, 0.2], 0.05) == pytest.approx(0.3)
    assert next_argument([0.5, 0.4], [0.2, 0.1], 0.05) == pytest.approx(0.3)


def test_search_returns_the_least_passing_and_greatest_failing():
    experiment, calls = counted(0.3)
    passing, failing = Searcher().search(experiment, 0.28, 0.02)
    assert failing < 0.3 <= passing
    assert passing == min(value for value in calls if value >= 0.3)
    assert failing == max(value for value in calls if value < 0.3)
    assert len(calls) == SEARCH_RUNS


def test_search_brackets_in_exactly_the_last_run():
    # steps of 0.01, 0.02, 0.04, 0.08 and 0.16 from 0 reach 0.31 in the sixth run and no further
    experiment, calls = counted(0.31)
    assert Searcher().search(experiment, 0.0, 0.01) == (pytest.approx(0.31), pytest.approx(0.15))
    assert len(calls) == SEARCH_RUNS
    experiment, calls = counted(0.32)
    with pytest.raises(CharacteriseError, match="not bracketed"):
        Searcher().search(experiment, 0.0, 0.01)
    assert len(calls) == SEARCH_RUNS


def test_search_counts_runs_already_spent():
    experiment, calls = counted(0.31)
    with pytest.raises(CharacteriseError, match="not bracketed"):
        Searcher().search(experiment, 0.0, 0.01, spent=1)
    assert len(calls) == SEARCH_RUNS - 1


def test_search_stops_at_its_resolution():
    experiment, calls = counted(0.3)
    passing, failing = Searcher().search(experiment, 0.3 - RESOLUTION_NS / 4, RESOLUTION_NS / 2)
    assert len(calls) == 2
    assert passing - failing <= RESOLUTION_NS


def test_search_from_a_known_failure():
    experiment, calls = counted(0.3)
    passing, failing = Searcher().search(experiment, None, 0.02, fails=[0.25])
    assert calls[0] == pytest.approx(0.27)
    assert failing < 0.3 <= passing
    assert passing - failing <= RESOLUTION_NS or len(calls) == SEARCH_RUNS


# the worst over several conditions

def conditioned(boundaries):
    calls = []

    def experiment(value, condition):
        calls.append((value, condition))
        return value >= boundaries[condition]
    return experiment, calls


@pytest.mark.parametrize("order", [["early", "late"], ["late", "early"]])
def test_worst_takes_the_later_boundary_in_either_order(order):
    experiment, calls = conditioned({"early": 0.2, "late": 0.3})
    conditions = list(order)
    passing, failing = Searcher().worst(experiment, conditions, 0.25, 0.02)
    assert failing < 0.3 <= passing
    assert any(each == "late" and value == passing for value, each in calls)
    assert any(each == "early" and 0.2 <= value <= passing for value, each in calls)

    # the condition that needed more is searched first from then on
    assert conditions == ["late", "early"]


@pytest.mark.parametrize("order", [["early", "middle", "late"], ["late", "early", "middle"],
                                   ["middle", "late", "early"]])
def test_worst_of_three_in_any_order(order):
    boundaries = {"early": 0.2, "middle": 0.25, "late": 0.3}
    experiment, calls = conditioned(boundaries)
    passing, failing = Searcher().worst(experiment, list(order), 0.22, 0.02)
    assert failing < 0.3 <= passing

    # every condition was run and held at or below the passing end
    for condition, boundary in boundaries.items():
        assert any(each == condition and boundary <= value <= passing for value, each in calls)


def test_worst_costs_one_run_when_the_first_condition_is_the_worst():
    experiment, calls = conditioned({"early": 0.2, "late": 0.3})
    passing, _ = Searcher().worst(experiment, ["late", "early"], 0.28, 0.02)
    assert [call for call in calls if call[1] == "early"] == [(passing, "early")]


def test_worst_refuses_an_unbracketed_second_condition():
    experiment, _ = conditioned({"early": 0.2, "late": 5.0})
    with pytest.raises(CharacteriseError, match="not bracketed"):
        Searcher().worst(experiment, ["early", "late"], 0.2, 0.01)


# side states of the write window

def test_follows_gives_the_sense():
    assert follows("(A0&!IQ)|(A1&IQ)", {"A0": 0, "A1": 1}, "IQ") == 1
    assert follows("(A0&!IQ)|(A1&IQ)", {"A0": 1, "A1": 0}, "IQ") == -1
    assert follows("(A0&!IQ)|(A1&IQ)", {"A0": 1, "A1": 1}, "IQ") == 0


def test_window_states_of_a_mux_rise_and_fall():
    rmux = spec("RMUX2")
    states = window_states(rmux, rmux["latch"], rmux["inputs"])
    assert [(state.output, state.values, state.low) for state in states] == \
        [("Y", {"A0": 0, "A1": 1}, False), ("Y", {"A0": 1, "A1": 0}, True)]


@pytest.mark.parametrize("index, follow, complement", [
    # the first stage: both pairs steered the same way
    (0, {"A0": 0, "A1": 1, "A2": 0, "A3": 1}, {"A0": 1, "A1": 0, "A2": 1, "A3": 0}),
    # the second stage: both inputs of each pair on the same side
    (1, {"A0": 0, "A1": 0, "A2": 1, "A3": 1}, {"A0": 1, "A1": 1, "A2": 0, "A3": 0})])
def test_window_states_of_the_four_input_mux_move_every_pair(index, follow, complement):
    rmux = spec("RMUX4")
    group = rmux["latches"][index]
    states = window_states(rmux, group, rmux["inputs"])
    assert len(states) == 2
    for state, data in zip(states, (follow, complement)):
        assert {pin: state.values[pin] for pin in data} == data
    assert [state.low for state in states] == [False, True]


def test_window_states_of_the_switch_and_the_storage_cells():
    switch = spec("XSW2")
    states = window_states(switch, switch["latch"], switch["inputs"])
    assert [(state.output, state.values) for state in states] == [("YA", {"A": 0, "B": 1}), ("YA", {"A": 1, "B": 0})]
    for cell, key in (("CFGLAT", "latch"), ("CFGDFF", "flip_flop")):
        group = spec(cell)[key]
        assert [(state.output, state.values, state.low) for state in
                window_states(spec(cell), group, spec(cell)["inputs"])] == [("Q", {}, False)]


def test_window_states_refuse_a_bit_that_no_output_shows():
    hidden = dict(spec("CFGLAT"), outputs={"Q": "0"})
    with pytest.raises(CharacteriseError, match="no output shows IQ"):
        window_states(hidden, hidden["latch"], hidden["inputs"])


def test_extrapolate_at_half_the_slope():
    assert extrapolate([(0.1, 0.2)], 2.0) == pytest.approx(0.2)
    assert extrapolate([(0.1, 0.2), (0.5, 0.3)], 1.3) == pytest.approx(0.3 + 0.5 * 0.25 * 0.8)
    assert extrapolate([(0.1, 0.3), (0.5, 0.2)], 1.3) == pytest.approx(0.2 - 0.5 * 0.25 * 0.8)


# picking the worst

def test_widest_takes_the_larger_pulse_in_either_order():
    one, zero = (0.25, 0.24), (0.20, 0.19)
    assert widest([one, zero]) == one
    assert widest([zero, one]) == one


def test_pin_capacitance_takes_the_largest_run_and_edge():
    rise_larger = pin_capacitance({"rise": [0.003, 0.005, 0.004], "fall": [0.002, 0.001]})
    assert rise_larger == {"capacitance": 0.005, "rise_capacitance": 0.005, "fall_capacitance": 0.002}
    fall_larger = pin_capacitance({"rise": [0.004, 0.003], "fall": [0.001, 0.006, 0.002]})
    assert fall_larger == {"capacitance": 0.006, "rise_capacitance": 0.004, "fall_capacitance": 0.006}


def test_pin_capacitance_refuses_a_missing_edge():
    with pytest.raises(CharacteriseError, match="no fall capacitance"):
        pin_capacitance({"rise": [0.003], "fall": []})


def test_greatest_energy_adds_both_edges_in_either_order():
    # the first state has the larger rise, the second the larger sum
    first, second = ("first", (0.05, 0.01)), ("second", (0.02, 0.07))
    assert greatest_energy([first, second]) == second
    assert greatest_energy([second, first]) == second


# the flip-flop's hold rests against the least low pulse of CLK

@pytest.mark.parametrize("path", sorted((ROOT / "views" / "lib").glob("ixrow33_*.lib")), ids=lambda path: path.stem)
def test_every_hold_rest_is_a_legal_low_pulse(path):
    library = Library(path)
    cell = next(group for group in library.group.children("cell") if group.args == ["CFGDFF"])
    timing = next(timing for timing in _pins(library, cell)["CLK"].children("timing")
                  if timing.attributes.get("timing_type") == "min_pulse_width")
    table = library.table(timing.children("fall_constraint")[0])
    for slew, least in zip(table.indexes[0], table.values[0]):
        assert ramp(SLEWS[1]) / 2 + min(CLOCK_REST_NS) + ramp(slew) / 2 > least


# quiet states for input energy

def test_quiet_states_of_the_latch_data():
    states = quiet_states(spec("CFGLAT"), "D", ["D", "WE"])
    assert states == [({"WE": 0}, {"IQ": 0}), ({"WE": 0}, {"IQ": 1})]


def test_quiet_states_of_the_latch_enable():
    states = quiet_states(spec("CFGLAT"), "WE", ["D", "WE"])
    assert states == [({"D": 0}, {"IQ": 0}), ({"D": 1}, {"IQ": 1})]


def test_quiet_states_of_the_mux_data():
    # A0 is quiet only while the stored select is 1, and then Y shows A1 at either level
    rmux = spec("RMUX2")
    states = quiet_states(rmux, "A0", rmux["inputs"])
    assert states == [({"A1": 0, "S": 1, "WE": 0}, {"IQ": 1}), ({"A1": 1, "S": 1, "WE": 0}, {"IQ": 1})]


def test_quiet_states_of_the_mux_select():
    # the closed latch keeps Y on A0 or A1 at either level of the select pin
    rmux = spec("RMUX2")
    states = quiet_states(rmux, "S", rmux["inputs"])
    assert len(states) == 4
    assert all(values["WE"] == 0 for values, _ in states)
    assert sorted((stored["IQ"], values[f"A{stored['IQ']}"]) for values, stored in states) == \
        [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_quiet_states_of_the_four_input_mux():
    rmux = spec("RMUX4")
    data = quiet_states(rmux, "A2", rmux["inputs"])
    assert sorted(tuple(stored.values()) for _, stored in data) == [(0, 0), (0, 0), (1, 0), (1, 0), (1, 1), (1, 1)]
    assert all(values["WE"] == 0 and (values["S0"], values["S1"]) == (stored["IQ0"], stored["IQ1"])
               for values, stored in data)
    assert len(quiet_states(rmux, "S0", rmux["inputs"])) == 8
    enable = quiet_states(rmux, "WE", rmux["inputs"])
    assert len(enable) == 8
    assert all((values["S0"], values["S1"]) == (stored["IQ0"], stored["IQ1"]) for values, stored in enable)


def test_a_switch_input_is_never_quiet():
    # A reaches YA while straight and YB while crossed
    switch = spec("XSW2")
    assert quiet_states(switch, "A", switch["inputs"]) == []
    assert quiet_states(switch, "B", switch["inputs"]) == []
    assert len(quiet_states(switch, "S", switch["inputs"])) == 8


def test_an_inverter_has_no_quiet_state():
    assert quiet_states(spec("INV_X1"), "A", ["A"]) == []


def test_quiet_states_of_the_flip_flop_data():
    states = quiet_states(spec("CFGDFF"), "D", ["D", "CLK"])
    assert states == [({"CLK": 0}, {"IQ": 0}), ({"CLK": 0}, {"IQ": 1}), ({"CLK": 1}, {"IQ": 0}),
                      ({"CLK": 1}, {"IQ": 1})]


def test_quiet_states_of_the_flip_flop_clock():
    # an edge with D unlike the bit would store it
    states = quiet_states(spec("CFGDFF"), "CLK", ["D", "CLK"])
    assert states == [({"D": 0}, {"IQ": 0}), ({"D": 1}, {"IQ": 1})]


# leakage states

@pytest.mark.parametrize("cell, count", [("INV_X1", 2), ("TIEHI", 1), ("CFGLAT", 6), ("RMUX2", 24), ("CFGDFF", 8),
                                         ("XSW2", 24), ("RMUX4", 320)])
def test_leakage_states(cell, count):
    # every stored level while the latches are closed, the loaded ones while they are open
    found = leakage_states(spec(cell))
    assert len(found) == count
    assert len({json.dumps(state, sort_keys=True) for state in found}) == count
    groups = storage_groups(spec(cell))
    for levels, stored in found:
        assert sorted(stored) == sorted(group["state"] for group in groups)
        if spec(cell)["kind"] == "latch" and levels["WE"]:
            assert all(stored[group["state"]] == levels[group["data"]] for group in groups)


class Flop(Characteriser):
    def __init__(self):
        self.spec = spec("CFGDFF")
        self.groups = [self.spec["flip_flop"]]
        self.latches = []
        self.flop = self.spec["flip_flop"]


@pytest.mark.parametrize("clock, data, stored, master, slave", [
    (0, 0, 0, 1, 1),
    (0, 1, 0, 0, 1),
    (0, 0, 1, 1, 0),
    (1, 0, 1, 0, 0),
    (1, 1, 0, 1, 1),
])
def test_flip_flop_node_levels(clock, data, stored, master, slave):
    # the master follows D while CLK is low and holds the stored bit while it is high, and the slave always
    # holds the complement of the stored bit
    levels = Flop().node_levels({"D": data, "CLK": clock}, {"IQ": stored})
    assert levels == {"slave": bool(slave), "master": bool(master)}


# cell descriptions

def test_check_spec_accepts_the_library():
    for name, cell in json.loads(CELLS.read_text()).items():
        check_spec(name, cell, "cells.json")


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["latch"].pop("data"), "latch has no data"),
    (lambda cell: cell["latch"].pop("node"), "latch has no node"),
    (lambda cell: cell["latch"].update(enable="CLK"), "latch enable CLK is not an input"),
    (lambda cell: cell.pop("latch"), "is a latch with no latch group"),
    (lambda cell: cell.pop("inputs"), "has no inputs"),
])
def test_check_spec_refuses_a_garbled_latch(change, message):
    cell = spec("CFGLAT")
    change(cell)
    with pytest.raises(CharacteriseError, match=message):
        check_spec("CFGLAT", cell, "cells.json")


def second_latch(cell, **changes):
    cell["latches"][1].update(changes)


@pytest.mark.parametrize("change, message", [
    (lambda cell: second_latch(cell, enable="S1"), "the latches have more than one enable"),
    (lambda cell: second_latch(cell, state="IQ0", node_level="!IQ0"), "two latches share their state"),
    (lambda cell: second_latch(cell, data="S0"), "two latches share their data"),
    (lambda cell: second_latch(cell, node="store0"), "two latches share their node"),
    (lambda cell: second_latch(cell, node_level="!IQ0"), "latch node_level '!IQ0' may name only IQ1"),
    (lambda cell: cell["latches"][1].pop("node"), "latch has no node"),
    (lambda cell: cell.update(latches=[]), "is a latch with no latch group"),
    (lambda cell: cell.update(latches={"state": "IQ0"}), "is a latch with no latch group"),
    (lambda cell: cell.update(latch=cell["latches"][0]), "gives both latch and latches"),
    (lambda cell: cell.update(flip_flop=cell["latches"][0]), "is a latch with a flip_flop group"),
])
def test_check_spec_refuses_garbled_latches(change, message):
    cell = spec("RMUX4")
    change(cell)
    with pytest.raises(CharacteriseError, match=message):
        check_spec("RMUX4", cell, "cells.json")


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["flip_flop"].pop("master"), "flip_flop has no master"),
    (lambda cell: cell["flip_flop"].pop("master_level"), "flip_flop has no master_level"),
    (lambda cell: cell["flip_flop"].update(node=7), "flip_flop has no node"),
    (lambda cell: cell["flip_flop"].update(enable="WE"), "flip_flop enable WE is not an input"),
    (lambda cell: cell["flip_flop"].update(master_level="!Q"), "master_level '!Q' may name only D"),
    (lambda cell: cell["flip_flop"].update(node_level="!D"), "node_level '!D' may name only IQ"),
    (lambda cell: cell.pop("flip_flop"), "is a flip-flop with no flip_flop group"),
    (lambda cell: cell.update(flip_flop=["IQ"]), "is a flip-flop with no flip_flop group"),
    (lambda cell: cell.update(kind="latch"), "is a latch with no latch group"),
    (lambda cell: cell.update(kind="flipflop"), "is a flipflop with a flip_flop group"),
])
def test_check_spec_refuses_a_garbled_flip_flop(change, message):
    cell = spec("CFGDFF")
    change(cell)
    with pytest.raises(CharacteriseError, match=message):
        check_spec("CFGDFF", cell, "cells.json")


# stimulus

@pytest.mark.parametrize("width", [2.0, ramp(0.4), 0.3, 0.01])
def test_low_pulse_mirrors_the_high_one(width):
    high = Wave(0.0).pulse(3.0, 3.0 + width, 0.4, VDD).points()
    low = Wave(VDD).pulse(3.0, 3.0 + width, 0.4, VDD, low=True).points()
    assert [time for time, _ in low] == pytest.approx([time for time, _ in high])
    assert [level for _, level in low] == pytest.approx([VDD - level for _, level in high])


def test_negative_pulse_width_at_a_slow_slew():
    # this width once rounded the end of the first ramp past the start of the second
    width, slew = -0.1638, 1.5
    close = 1.0 + abs(width) + ramp(slew) + ramp(0.1)
    points = Wave(VDD).to(0.2, 0.0, 0.1).pulse(close - width, close, slew, VDD).points()
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert max(level for time, level in points if time > 1.0) < VDD / 2


# command line failures

def environment():
    return dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def characterise(out, *cells, netlists=EXTRACTED, cells_file=CELLS):
    command = [sys.executable, "-m", "ixrowdecks.characterise", "--cells", str(cells_file), "--limits", str(LIMITS),
               "--corner", "tt", "--netlists", str(netlists), "--lef", str(LEF), "--out", str(out),
               "--budget", "3000", "--jobs", "1", *cells]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment())


def test_netlist_without_the_cell(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "CFGLAT.spice").write_text((EXTRACTED / "INV_X1.spice").read_text())
    done = characterise(tmp_path / "out", "CFGLAT", netlists=netlists)
    assert done.returncode == 1
    assert "no .subckt CFGLAT" in done.stderr
    assert not (tmp_path / "out" / "tt" / "CFGLAT.json").exists()


def characterise_changed(tmp_path, cell, group, key, value=None):
    """one cell characterised from a cell list with one storage key removed, or set where value is given"""
    cells = json.loads(CELLS.read_text())
    if value is None:
        del cells[cell][group][key]
    else:
        cells[cell][group][key] = value
    (tmp_path / "cells.json").write_text(json.dumps(cells))
    return characterise(tmp_path / "out", cell, cells_file=tmp_path / "cells.json")


@pytest.mark.parametrize("cell, group, key", [("CFGLAT", "latch", "data"), ("CFGDFF", "flip_flop", "master")])
def test_storage_without_its_key(tmp_path, cell, group, key):
    done = characterise_changed(tmp_path, cell, group, key)
    assert done.returncode == 1
    assert f"{cell}: {group} has no {key}" in done.stderr
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("cell, group, key", [("CFGLAT", "latch", "node"), ("CFGDFF", "flip_flop", "master")])
def test_storage_node_the_netlist_lacks(tmp_path, cell, group, key):
    done = characterise_changed(tmp_path, cell, group, key, "nowhere")
    assert done.returncode == 1
    assert f"{cell} at tt" in done.stderr and "nowhere" in done.stderr
    assert not (tmp_path / "out" / "tt" / f"{cell}.json").exists()
