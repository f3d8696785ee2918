"""Characterisation of the row cells with ngspice on the netlists that `signoff extract` writes."""

import argparse
import itertools
import json
import math
import multiprocessing
import os
import re
import sys
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from ixrowdecks.gates import GateError, check_extracted
from ixrowdecks.spice import Spice, SpiceError, crossing, integral, last_crossing, value_at

# grids, in ns and pF
SLEWS = [0.05, 0.1, 0.25, 0.6, 1.5]
LOADS = [0.001, 0.005, 0.015, 0.04, 0.1]
CONSTRAINT_SLEWS = [0.05, 0.4, 1.5]
REFERENCE = (2, 2)

# slew thresholds of the library; a ramp of a given 20-80 slew takes slew / 0.6 rail to rail
LOW, HIGH = 0.2, 0.8
SEARCH_RUNS = 6
RESOLUTION_NS = 0.001
FAR_NS = 3.0
SETTLE_NS = 6.0
# a flip-flop's first clock pulse, which stores the old bit, rises through 50 % here and falls 0.5 ns later
PRESET_NS = 0.2
STEP_NS = 0.005
# a flip-flop's hold is the worst over these rests of the clock at the rail before the deciding edge, since a falling
# D needs the longest hold once the master has settled and a rising D after a short rest with a fast clock
CLOCK_REST_NS = (1.5, 0.4)
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol={abstol:.3g}"

# an output or storage node that moves by more than this share of VDD is not quiet
QUIET = 0.1

# leakage operating points; a smaller abstol moves no figure, and a smaller reltol or vntol stops convergence
# at tt, while rounding of a supply current at a rail with an on device reaches 4e-17 A whatever the tolerances.
# Newton gets 5000 iterations from the nodesets: with 500, RMUX4 with every input low and both bits 0 still falls
# back to gmin stepping (XSW2 with A = 1 and B = 0 does with 100), which ends in another stored level.
LEAKAGE_OPTIONS = ".option abstol=1e-18 itl1=5000"
LEAKAGE_SOLVERS = (" klu", "")
LEAKAGE_AGREEMENT = 0.05
LEAKAGE_RESOLUTION_A = 1e-16
# the cells hold sg13_hv_nmos and sg13_hv_pmos only, and a netlist with any other device fails to load;
# the kit's other model libraries would double the load time of every circuit
MODELS = [("cornerMOShv.lib", "mos_{process}")]


class CharacteriseError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Job:
    cell: str
    spec: dict
    corner: Corner
    netlist: Path
    folder: Path
    pdk_root: str


def ramp(slew):
    return slew / (HIGH - LOW)


# stimulus

@dataclass
class Wave:
    """A piecewise-linear input: a start level and ramps that start at given times."""
    level: float
    ramps: list = field(default_factory=list)

    def to(self, start, level, slew):
        self.ramps.append((start, level, ramp(slew)))
        return self

    def pulse(self, first_mid, second_mid, slew, vdd, low=False):
        """A high pulse, or with low a low one, 50 % to 50 %; one narrower than its ramp turns back before
        the rail."""
        duration = ramp(slew)
        rest, away = (vdd, 0.0) if low else (0.0, vdd)
        if second_mid - first_mid >= duration:
            return self.to(first_mid - duration / 2, away, slew).to(second_mid - duration / 2, rest, slew)
        top = (first_mid + second_mid) / 2
        reach = vdd * (second_mid - first_mid) / (2 * duration)
        turn = vdd / 2 - reach if low else vdd / 2 + reach
        self.ramps.append((first_mid - duration / 2, turn, top - first_mid + duration / 2))
        self.ramps.append((top, rest, second_mid + duration / 2 - top))
        return self

    def points(self):
        points = [(0.0, self.level)]
        level = self.level
        for start, target, duration in sorted(self.ramps):
            # a narrow pulse's second ramp starts where its first ends, give or take rounding
            if start < points[-1][0] - 1e-9:
                raise CharacteriseError("overlapping ramps in one input")
            start = max(start, points[-1][0])
            points.append((start, level))
            points.append((start + duration, target))
            level = target
        points.append((1000.0, level))
        return points

class Bench:
    """One cell in one ngspice: inputs as pwl sources, outputs loaded, all runs counted."""

    def __init__(self, job, folder=None):
        self.job = job
        self.vdd = job.corner.vdd
        self.ports = subckt_ports(job.netlist, job.cell)
        # inverter outputs of each set of storage nodes, read from the netlist once
        self.inverted = {}
        self.inputs = job.spec["inputs"]
        self.outputs = list(job.spec["outputs"])
        missing = [pin for pin in self.inputs + self.outputs + ["VDD", "VSS"] if pin not in self.ports]
        if missing:
            raise CharacteriseError(f"{job.netlist}: no port {', '.join(missing)}")
        self.spice = Spice(folder or job.folder, job.pdk_root)
        self.loaded = None
        self.transients = 0

    def header(self):
        corner = self.job.corner
        models = Path(self.job.pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
        lines = [f"* {self.job.cell} at {corner.name}"]
        lines += [f".lib {models / name} {section.format(process=corner.process)}" for name, section in MODELS]
        lines += [f".temp {corner.temp}", f".param vdd={self.vdd}", f".include {self.job.netlist}"]
        names = {"VDD": "vdd", "VSS": "vss"}
        lines.append("xdut " + " ".join(names.get(port, port.lower()) for port in self.ports) + f" {self.job.cell}")
        lines += [f"vvdd vdd 0 {self.vdd}", "vvss vss 0 0"]
        return lines

    def load_transient(self):
        if self.loaded == "tran":
            return
        lines = self.header()
        lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1000 0)" for pin in self.inputs]
        lines += [f"c{pin.lower()} {pin.lower()} 0 1f" for pin in self.outputs]
        lines += [OPTIONS.format(abstol=1e-9 * self.vdd), ".end"]
        self.spice.circuit(lines)
        self.loaded = "tran"

    def transient(self, waves, loads, stop):
        self.load_transient()
        for pin in self.inputs:
            wave = waves.get(pin, Wave(0.0))
            values = " ".join(f"{time * 1e-9:.6g} {level:.6g}" for time, level in wave.points())
            self.spice.command(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
        for pin in self.outputs:
            self.spice.command(f"alter c{pin.lower()} = {loads.get(pin, LOADS[0]) * 1e-12:.6g}")
        self.spice.run(f"tran {STEP_NS * 1e-9:.6g} {stop * 1e-9:.6g} 0 {STEP_NS * 2e-9:.6g}")
        self.transients += 1
        trace = {"time": [t * 1e9 for t in self.spice.vector("time")]}
        for pin in self.inputs + self.outputs:
            trace[pin] = self.spice.vector(pin.lower())
        trace["ivdd"] = self.spice.vector("vvdd#branch")
        for pin in self.inputs:
            trace[f"i{pin}"] = self.spice.vector(f"v{pin.lower()}#branch")
        for node in storage_nodes(self.job.spec):
            trace[node] = self.spice.vector(f"xdut.{node}")
        return trace

    def leakage(self, levels, nodes):
        """Leakage power in pW for one input vector and the levels of the storage nodes, with the node and
        output voltages that the operating point found."""
        lines = self.header()
        lines += [f"v{pin.lower()} {pin.lower()} 0 {self.vdd if levels[pin] else 0}" for pin in self.inputs]
        lines += [f".nodeset v(xdut.{node})={self.vdd if level else 0}" for node, level in nodes.items()]

        # Newton from the store alone can settle at the metastable point of the store and its inverter (RMUX4
        # at ff with KLU), so the inverter outputs get the other level
        key = tuple(nodes)
        if key not in self.inverted:
            self.inverted[key] = complements(self.job.netlist, self.job.cell, nodes)
        inverted = self.inverted[key]
        lines += [f".nodeset v(xdut.{output})={0 if level else self.vdd}" for node, level in nodes.items()
                  for output in inverted[node]]
        state = "the only state"
        if levels:
            state = "state " + " ".join(f"{pin}={level}" for pin, level in levels.items())
        for node, level in nodes.items():
            state += f" with {node} at {int(level)}"

        # when gmin and source stepping fail, ngspice takes the end of a short transient as the operating point,
        # which can be a stalled storage node, and stepping can also end with a store in its other level. The
        # default solver does either in most states of the storage cells at ff, and takes ten times longer
        # there, while KLU converges to the set levels with the same tolerances, so KLU is the first try and
        # the default solver the second. The caller refuses a store that the last try still moved.
        for options in LEAKAGE_SOLVERS:
            self.spice.circuit(lines + [LEAKAGE_OPTIONS + options, ".end"])
            self.loaded = "op"
            start = len(self.spice.log)
            self.spice.run("op")
            fallback = any("transient op" in line.lower() for line in self.spice.log[start:])
            held = all((self.spice.vector(f"xdut.{node}")[0] > self.vdd / 2) == bool(level)
                       for node, level in nodes.items())
            if not fallback and held:
                break
        if fallback:
            raise CharacteriseError(f"{self.job.cell}: no operating point in {state}")

        supplied = -self.spice.vector("vvdd#branch")[0]
        returned = self.spice.vector("vvss#branch")[0]
        current = leakage_current(supplied, returned)
        if current is None:
            raise CharacteriseError(f"{self.job.cell}: leakage in {state} is not resolved, {supplied:.4g} A from "
                                    f"VDD and {returned:.4g} A into VSS")
        stored = {node: self.spice.vector(f"xdut.{node}")[0] for node in nodes}
        outputs = {pin: self.spice.vector(pin.lower())[0] for pin in self.outputs}
        return current[0] * self.vdd * 1e12, current[1], stored, outputs


def leakage_current(supplied, returned):
    """The leakage current of one state and whether the resolution only bounds it, or None when the VDD and
    VSS currents disagree.

    Two currents that both lie below the resolution are rounding around a current that the models put at
    zero (a tie cell has no biased junction or channel), so the resolution is written as an upper bound.
    """
    if not (math.isfinite(supplied) and math.isfinite(returned)):
        return None
    if max(abs(supplied), abs(returned)) < LEAKAGE_RESOLUTION_A:
        return LEAKAGE_RESOLUTION_A, True
    if min(supplied, returned) < LEAKAGE_RESOLUTION_A:
        return None
    if abs(supplied - returned) > LEAKAGE_AGREEMENT * max(supplied, returned):
        return None
    return supplied, False


def storage_groups(spec):
    """The latches of a latch cell in order, or the flip-flop, as a list."""
    if spec.get("kind") == "flip_flop":
        return [spec["flip_flop"]]
    if spec.get("kind") == "latch":
        return list(spec["latches"]) if "latches" in spec else [spec["latch"]]
    return []


def storage_nodes(spec):
    """Named storage nodes: the node that holds each bit, then a flip-flop's master."""
    return [group[key] for group in storage_groups(spec) for key in ("node", "master") if key in group]


def subckt_ports(netlist, cell):
    if not netlist.is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist}: no .subckt {cell}")


def complements(netlist, cell, nodes):
    """For each storage node, the outputs of the inverters that it drives: a pmos from VDD and an nmos to VSS,
    both gated by the node and sharing a drain."""
    pulls = {}
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if not inside or len(words) < 6 or not words[0].upper().startswith("X"):
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        for first, second in ((drain, source), (source, drain)):
            if second == "VDD" and "pmos" in model:
                pulls.setdefault((gate, first), set()).add("up")
            if second == "VSS" and "nmos" in model:
                pulls.setdefault((gate, first), set()).add("down")
    return {node: sorted(output for (gate, output), kinds in pulls.items()
                         if gate == node and kinds == {"up", "down"} and output not in nodes)
            for node in nodes}


# logic of the cell description

def evaluate(expression, values):
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    text = re.sub(r"\b1\b", "True", re.sub(r"\b0\b", "False", text))
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"not", "and", "or", "True", "False"}
    unknown = names - set(values)
    if unknown:
        raise CharacteriseError(f"function {expression!r} names {', '.join(sorted(unknown))}")
    return bool(eval(text, {"__builtins__": {}}, {name: bool(values[name]) for name in names}))


def output_levels(spec, point):
    return tuple(evaluate(function, point) for function in spec["outputs"].values())


# Side inputs that change neither a stored level nor an output level are not varied in the states below: the first
# assignment in counting order stands for all of them. While the latches are closed their select pins do not
# matter, so they rest at the stored levels and each stored level is one state.

def side_states(spec, related, output, pins):
    """Side inputs and stored levels in which output follows related, with its sense in each. A select pin reaches
    the output only through its open latch, and every other input is taken with the latches closed."""
    latches = storage_groups(spec) if spec["kind"] == "latch" else []
    selects = {group["data"]: group for group in latches}
    index = list(spec["outputs"]).index(output)
    others = [pin for pin in pins if pin != related]
    found = {}
    for combo in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, combo))
        if latches and bool(values[latches[0]["enable"]]) != (related in selects):
            continue
        stored = {group["state"]: values[group["data"]] for group in latches if group["data"] != related}
        levels = []
        for level in (0, 1):
            point = dict(values, **stored, **{related: level})
            if related in selects:
                point[selects[related]["state"]] = level
            levels.append(output_levels(spec, point))
        if levels[0][index] == levels[1][index]:
            continue
        sense = "positive_unate" if levels[1][index] else "negative_unate"
        found.setdefault((tuple(stored.items()), tuple(levels)), (values, stored, sense))
    return list(found.values())


def quiet_states(spec, pin, pins):
    """Side inputs and stored levels under which pin toggles with no output and no stored bit moving, one for each
    set of stored levels, output levels and level of the enable or clock. A latch enable toggles over data equal
    to the stored bits, and every other pin of a latch cell with the latches closed."""
    groups = storage_groups(spec)
    latch = spec["kind"] == "latch"
    enable = groups[0]["enable"] if groups else None
    others = [other for other in pins if other != pin]
    found = {}
    for combo in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, combo))
        if latch and pin != enable and values[enable]:
            continue
        options = [{}]
        for group in groups:
            held = group["data"] != pin and (latch or pin == enable)
            levels = [values[group["data"]]] if held else [0, 1]
            options = [dict(stored, **{group["state"]: level}) for stored in options for level in levels]
        for stored in options:
            seen = {output_levels(spec, dict(values, **stored, **{pin: level})) for level in (0, 1)}
            if len(seen) == 1:
                key = (tuple(stored.items()), values.get(enable), seen.pop())
                found.setdefault(key, (values, stored))
    return list(found.values())


def write_states(spec, output, pins):
    """Writes through the enable, or a flip-flop's clock, that move output: the side inputs, the latches written,
    their levels before and the output after, one for each set of those levels and output moves. A run writes
    the latches and then writes them back, so the first latch written starts at 0."""
    groups = storage_groups(spec)
    enable = groups[0]["enable"]
    selects = [group["data"] for group in groups]
    others = [pin for pin in pins if pin != enable and pin not in selects]
    index = list(spec["outputs"]).index(output)
    found = {}
    for size in range(1, len(groups) + 1):
        for written in itertools.combinations(range(len(groups)), size):
            for bits in itertools.product((0, 1), repeat=len(groups)):
                if bits[written[0]]:
                    continue
                before = {group["state"]: bit for group, bit in zip(groups, bits)}
                after = {group["state"]: 1 - bit if k in written else bit
                         for k, (group, bit) in enumerate(zip(groups, bits))}
                for combo in itertools.product((0, 1), repeat=len(others)):
                    values = dict(zip(others, combo))
                    first = output_levels(spec, dict(values, **before))
                    second = output_levels(spec, dict(values, **after))
                    if first[index] != second[index]:
                        found.setdefault((written, bits, first, second), (values, written, before, second[index]))
    return list(found.values())


def follows(function, point, state):
    """1 where the function follows the stored bit at point, -1 where it takes its complement, else 0."""
    return int(evaluate(function, dict(point, **{state: 1}))) - int(evaluate(function, dict(point, **{state: 0})))


def window_states(spec, group, pins):
    """Side inputs for the write window of group, on the first output that shows its bit: one state in which the
    output follows the bit and one in which it takes the complement, where the output has both. Each sets the
    data inputs so that the bit moves the output the same way under the most levels of the other stored bits,
    because every mux node that the storage node steers then switches with it and loads it most."""
    latches = storage_groups(spec) if spec["kind"] == "latch" else []
    others = [pin for pin in pins if pin not in (group["enable"], group["data"])]
    rest = [other["state"] for other in latches if other["state"] != group["state"]]
    for output, function in spec["outputs"].items():
        chosen = {}
        for combo in itertools.product((0, 1), repeat=len(others)):
            values = dict(zip(others, combo))
            stored = {other["state"]: values[other["data"]] for other in latches if other["state"] in rest}
            sense = follows(function, dict(values, **stored), group["state"])
            if not sense:
                continue
            count = sum(follows(function, dict(values, **dict(zip(rest, bits))), group["state"]) == sense
                        for bits in itertools.product((0, 1), repeat=len(rest)))
            if sense not in chosen or count > chosen[sense][0]:
                chosen[sense] = (count, values)
        if chosen:
            return [Observer(output, values, sense < 0) for sense, (_, values) in sorted(chosen.items(), reverse=True)]
    raise CharacteriseError(f"no output shows {group['state']}")


def leakage_states(spec):
    """Every input vector with the stored levels it can hold: all of them while the latches are closed or for a
    flip-flop, the loaded ones while the latches are open."""
    groups = storage_groups(spec)
    latches = groups if spec["kind"] == "latch" else []
    every = [{}]
    for group in groups:
        every = [dict(stored, **{group["state"]: bit}) for stored in every for bit in (0, 1)]
    states = []
    for combo in itertools.product((0, 1), repeat=len(spec["inputs"])):
        levels = dict(zip(spec["inputs"], combo))
        if latches and levels[latches[0]["enable"]]:
            states.append((levels, {group["state"]: levels[group["data"]] for group in latches}))
        else:
            states += [(levels, stored) for stored in every]
    return states


# measurements

def delay_and_slew(trace, related, output, start, rising_in, rising_out, vdd, what):
    t_in = crossing(trace["time"], trace[related], vdd / 2, start, rising_in, f"{what} {related}")
    t_out = crossing(trace["time"], trace[output], vdd / 2, t_in - 2.0, rising_out, f"{what} {output}")
    first, second = (LOW, HIGH) if rising_out else (HIGH, LOW)
    try:
        t_a = last_crossing(trace["time"], trace[output], vdd * first, t_out, rising_out, what)
    except SpiceError:
        raise CharacteriseError(f"{what}: {output} is not monotonic through its edge")
    t_b = crossing(trace["time"], trace[output], vdd * second, t_out, rising_out, f"{what} {output} slew")
    try:
        back = crossing(trace["time"], trace[output], vdd / 2, t_a, not rising_out, what)
    except SpiceError:
        back = None
    if back is not None and back < t_b:
        raise CharacteriseError(f"{what}: {output} is not monotonic through its edge")
    return t_out - t_in, t_b - t_a


def energy(trace, start, stop, vdd, leakage_pw, load_pf, rising_out):
    """Internal energy in pJ drawn from VDD over [start, stop] ns, less leakage and the load's charge."""
    charge = -integral(trace["time"], trace["ivdd"], start, stop) * 1e-9
    joules = charge * vdd - leakage_pw * 1e-12 * (stop - start) * 1e-9
    if rising_out:
        joules -= load_pf * 1e-12 * vdd * vdd
    return joules * 1e12


def pin_charge(trace, pin, start, stop, vdd):
    """Input capacitance in pF from the charge the driver delivers over one ramp."""
    charge = -integral(trace["time"], trace[f"i{pin}"], start, stop) * 1e-9
    return abs(charge) / vdd * 1e12


def slowest_states(runs):
    """For each output edge, the states that were slowest in each sense, from (state, sense, results)."""
    slowest = {}
    for state, sense, results in runs:
        for key, (delay, _, _) in results.items():
            if (key, sense) not in slowest or delay > slowest[(key, sense)][0]:
                slowest[(key, sense)] = (delay, state)
    worst = {}
    for (key, _), (_, state) in slowest.items():
        worst.setdefault(key, []).append(state)
    return worst


class Observer(NamedTuple):
    """An output that shows a stored bit, the side inputs, the output for a stored 0 and, for a flip-flop's hold,
    how long the clock rests low before the deciding edge."""
    output: str
    values: dict
    low: bool
    clock_rest: float | None = None


@dataclass
class Capture:
    stored: bool
    swing: float
    moved: float | None


def next_argument(passes, fails, step):
    """Steps out from the guess until both sides are seen, then the middle of the bracket."""
    if not fails:
        return min(passes) - step
    if not passes:
        return max(fails) + step
    return (min(passes) + max(fails)) / 2


def constraint_step(related_slew, constrained_slew):
    """First step of a search, from the ramps that blur the boundary."""
    return 0.01 + 0.02 * (ramp(related_slew) + ramp(constrained_slew))


def extrapolate(points, x):
    """From the last of the (x, y) points at half the slope of the last two, or the last y alone.

    Setup and pulse width grow more slowly than the enable's ramp, and the full slope overshoots."""
    if len(points) < 2:
        return points[-1][1]
    (x0, y0), (x1, y1) = points[-2:]
    return y1 + 0.5 * (y1 - y0) * (x - x1) / (x1 - x0)


def widest(brackets):
    """The bracket with the greatest passing argument, from (passing, failing) pairs."""
    return max(brackets, key=lambda pair: pair[0])


def greatest_energy(runs):
    """The (state, (rise, fall)) pair whose rise and fall energies add up to the most."""
    return max(runs, key=lambda run: sum(run[1]))


def pin_capacitance(values):
    """Pin capacitances from the charges of every run: the largest of each edge, and the larger edge."""
    for key in ("rise", "fall"):
        if not values[key]:
            raise CharacteriseError(f"no {key} capacitance measured")
    rise, fall = max(values["rise"]), max(values["fall"])
    return {"capacitance": max(rise, fall), "rise_capacitance": rise, "fall_capacitance": fall}


# procedures

class Characteriser:
    """One part of a cell's characterisation in one ngspice, in its own run folder."""

    def __init__(self, job, folder=None):
        self.job = job
        self.spec = job.spec
        self.bench = Bench(job, folder)
        self.vdd = job.corner.vdd
        self.groups = storage_groups(self.spec)
        self.latches = self.groups if self.spec["kind"] == "latch" else []
        self.flop = self.spec.get("flip_flop")
        self.enable = self.groups[0]["enable"] if self.groups else None
        self.result = {}
        self.capacitance = {pin: {"rise": [], "fall": []} for pin in self.bench.inputs}
        self.leakage_mean = 0.0

    def level(self, bit):
        return self.vdd if bit else 0.0

    def edge(self, trace, related, output, start, slew, load, rising_in, rising_out):
        """Delay, output slew and internal energy of one output edge that starts at `start`."""
        delay, slew_out = delay_and_slew(trace, related, output, start - 0.1, rising_in, rising_out,
                                         self.vdd, f"{self.job.cell} {related}->{output}")
        work = energy(trace, start, start + ramp(slew) + SETTLE_NS * 0.9, self.vdd, self.leakage_mean,
                      load, rising_out)
        return delay, slew_out, work

    def note_capacitance(self, trace, pin, start, slew, rising):
        self.capacitance[pin]["rise" if rising else "fall"].append(
            pin_charge(trace, pin, start, start + ramp(slew), self.vdd))

    def preset(self, waves, values, stored, moving=None):
        """Stored levels written through the open enable before the first edge at 2 ns; the select pins then take
        their levels in `values`, and the moving pin rests at its stored level. Returns that level."""
        waves[self.enable] = Wave(self.vdd).to(0.3, 0.0, SLEWS[1])
        rest = 0
        for group in self.latches:
            data, bit = group["data"], stored[group["state"]]
            if data == moving:
                rest = bit
                continue
            waves[data] = Wave(self.level(bit))
            if values[data] != bit:
                waves[data].to(1.0, self.level(values[data]), SLEWS[1])
        return rest

    # combinational and transparent arcs

    def arc_run(self, related, output, values, stored, sense, slew, load):
        waves = {pin: Wave(self.level(level)) for pin, level in values.items()}
        begin = 0.5
        if self.latches and not values[self.enable]:
            self.preset(waves, values, stored, related)
            begin = 2.0
        first = begin
        second = first + ramp(slew) + SETTLE_NS
        waves[related] = Wave(0.0).to(first, self.vdd, slew).to(second, 0.0, slew)
        stop = second + ramp(slew) + SETTLE_NS
        trace = self.bench.transient(waves, {output: load}, stop)

        positive = sense == "positive_unate"
        results = {}
        for start, rising_in in ((first, True), (second, False)):
            rising_out = rising_in == positive
            results["rise" if rising_out else "fall"] = self.edge(trace, related, output, start, slew, load,
                                                                  rising_in, rising_out)
            if slew == SLEWS[REFERENCE[0]] and load == LOADS[0]:
                self.note_capacitance(trace, related, start, slew, rising_in)
        return results

    def combinational(self, related, output):
        states = side_states(self.spec, related, output, self.bench.inputs)
        if not states:
            raise CharacteriseError(f"{self.job.cell}: {output} never follows {related}")
        senses = {sense for _, _, sense in states}
        sense = senses.pop() if len(senses) == 1 else "non_unate"

        # slowest side state at the reference point, for each output edge
        slew, load = SLEWS[REFERENCE[0]], LOADS[REFERENCE[1]]
        worst = slowest_states(((values, stored, state_sense), state_sense,
                                self.arc_run(related, output, values, stored, state_sense, slew, load))
                               for values, stored, state_sense in states)
        arc = self.table_arc(related, output, sense, "combinational", worst,
                             lambda state, s, c: self.arc_run(related, output, state[0], state[1], state[2], s, c))

        # a select reaches the output only while the enable is open
        if any(related == group["data"] for group in self.latches):
            arc["when"] = self.enable
        return arc

    def table_arc(self, related, output, sense, kind, worst, runner):
        """Tables from the states that were slowest at the reference point; every point keeps the
        slowest of them for each output edge, since the order can change across the grid."""
        tables = {name: [[None] * len(LOADS) for _ in SLEWS]
                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                               "rise_power", "fall_power")}
        candidates = {}
        for key in ("rise", "fall"):
            if key not in worst:
                raise CharacteriseError(f"{self.job.cell} {related}->{output}: no {key} edge")
            for state in worst[key]:
                candidates.setdefault(json.dumps(state, sort_keys=True, default=str), state)
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                slowest = {}
                for state in candidates.values():
                    for key, measured in runner(state, slew, load).items():
                        if key not in slowest or measured[0] > slowest[key][0]:
                            slowest[key] = measured
                for key, (delay, slew_out, work) in slowest.items():
                    tables[f"cell_{key}"][i][j] = delay
                    tables[f"{key}_transition"][i][j] = slew_out
                    tables[f"{key}_power"][i][j] = work
        arc = {"pin": output, "related": related, "type": kind, "sense": sense, "when": "",
               "index_1": SLEWS, "index_2": LOADS}
        arc.update(tables)
        return arc

    # enable arc of the latches, clock arc of a flip-flop

    def enable_run(self, output, values, written, before, slew, load):
        """The enable opens on new data for the written latches, closes, then opens on their old data."""
        first = 1.5
        closing = first + ramp(slew) + 2.0
        second = closing + ramp(SLEWS[1]) + SETTLE_NS
        waves = {pin: Wave(self.level(level)) for pin, level in values.items()}
        after = dict(before)
        for k, group in enumerate(self.latches):
            old = before[group["state"]]
            waves[group["data"]] = Wave(self.level(old))
            if k in written:
                after[group["state"]] = 1 - old
                waves[group["data"]].to(0.8, self.level(1 - old), SLEWS[1]).to(second - 1.0, self.level(old), SLEWS[1])
        waves[self.enable] = Wave(self.vdd).to(0.2, 0.0, SLEWS[1]).to(first, self.vdd, slew) \
            .to(closing, 0.0, SLEWS[1]).to(second, self.vdd, slew)
        stop = second + ramp(slew) + SETTLE_NS
        trace = self.bench.transient(waves, {output: load}, stop)

        results = {}
        function = self.spec["outputs"][output]
        for old, new, start in ((before, after, first), (after, before, second)):
            moved = evaluate(function, dict(values, **new))
            if evaluate(function, dict(values, **old)) == moved:
                raise CharacteriseError(f"{self.job.cell}: {output} does not move with the stored bits")
            results["rise" if moved else "fall"] = self.edge(trace, self.enable, output, start, slew, load, True,
                                                             moved)
        if slew == SLEWS[REFERENCE[0]] and load == LOADS[0]:
            self.note_capacitance(trace, self.enable, first, slew, True)
            self.note_capacitance(trace, self.enable, closing, SLEWS[1], False)
        return results

    def clock_run(self, output, values, written, before, slew, load):
        """A first pulse stores 0, then the clock rises on 1, stays high past the energy window, and rises
        again on 0."""
        clock, data, state = self.flop["enable"], self.flop["data"], self.flop["state"]
        first = 2.0
        closing = first + ramp(slew) + SETTLE_NS
        second = closing + ramp(SLEWS[1]) + 2.0
        waves = {pin: Wave(self.level(level)) for pin, level in values.items()}
        waves[data] = Wave(0.0).to(1.0, self.vdd, SLEWS[1]).to(closing + 1.0, 0.0, SLEWS[1])
        waves[clock] = Wave(0.0).pulse(PRESET_NS, PRESET_NS + 0.5, SLEWS[1], self.vdd) \
            .to(first, self.vdd, slew).to(closing, 0.0, SLEWS[1]).to(second, self.vdd, slew)
        stop = second + ramp(slew) + SETTLE_NS
        trace = self.bench.transient(waves, {output: load}, stop)

        results = {}
        for bit, start in ((1, first), (0, second)):
            before = evaluate(self.spec["outputs"][output], dict(values, **{state: 1 - bit}))
            after = evaluate(self.spec["outputs"][output], dict(values, **{state: bit}))
            if before == after:
                raise CharacteriseError(f"{self.job.cell}: {output} does not move with the stored bit")
            results["rise" if after else "fall"] = self.edge(trace, clock, output, start, slew, load, True, after)
        if slew == SLEWS[REFERENCE[0]] and load == LOADS[0]:
            self.note_capacitance(trace, clock, first, slew, True)
            self.note_capacitance(trace, clock, closing, SLEWS[1], False)
        return results

    def enable_arc(self, output):
        runner = self.clock_run if self.flop else self.enable_run
        states = write_states(self.spec, output, self.bench.inputs)
        if not states:
            raise CharacteriseError(f"{self.job.cell}: {output} does not depend on the stored bits")
        slew, load = SLEWS[REFERENCE[0]], LOADS[REFERENCE[1]]
        worst = slowest_states(((values, written, before), sense, runner(output, values, written, before, slew, load))
                               for values, written, before, sense in states)
        return self.table_arc(self.enable, output, "non_unate", "rising_edge", worst,
                              lambda state, s, c: runner(output, *state, s, c))

    # setup, hold and pulse width

    def observer(self, group):
        """An output and side inputs under which the output shows the bit of group, with the output for a
        stored 0. The other latches hold the levels of their select pins."""
        others = [pin for pin in self.bench.inputs if pin not in (self.enable, group["data"])]
        for output, function in self.spec["outputs"].items():
            for combo in itertools.product((0, 1), repeat=len(others)):
                values = dict(zip(others, combo))
                point = dict(values, **{other["state"]: values[other["data"]] for other in self.latches
                                        if other is not group})
                low = evaluate(function, dict(point, **{group["state"]: 0}))
                if low != evaluate(function, dict(point, **{group["state"]: 1})):
                    return Observer(output, values, low)
        raise CharacteriseError(f"{self.job.cell}: no output shows {group['state']}")

    def capture(self, group, new, related_slew, constrained_slew, lead=None, width=None, low=False, seen=None):
        """One write of `new` over a stored `1 - new`, watched under `seen` (by default the first observer).

        lead: the select of group reaches 50 % that long before the enable's falling 50 % point.
        width: the enable is high for that long (50 % to 50 %), every select already at `new`; the write holds
        only if every latch keeps it, and moved is the latest of the nodes.
        """
        seen = seen or self.observer(group)
        if self.flop:
            return self.clock_capture(new, related_slew, constrained_slew, lead, width, low, seen)
        old = 1 - new
        close = 1.0 + abs(lead if width is None else width) + ramp(related_slew) + ramp(constrained_slew)
        waves = {pin: Wave(self.level(level)) for pin, level in seen.values.items()}
        if width is None:
            data_mid = close - lead
            written = [group]
            waves[self.enable] = Wave(self.vdd).to(close - ramp(related_slew) / 2, 0.0, related_slew)
            waves[group["data"]] = Wave(self.level(old)).to(data_mid - ramp(constrained_slew) / 2, self.level(new),
                                                            constrained_slew)
            launch = data_mid
        else:
            open_mid = close - width
            written = self.latches
            for other in written:
                waves[other["data"]] = Wave(self.level(old)).to(0.6, self.level(new), constrained_slew)
            waves[self.enable] = Wave(self.vdd).to(0.2, 0.0, SLEWS[1]).pulse(open_mid, close, related_slew, self.vdd)
            launch = open_mid
        trace = self.bench.transient(waves, {}, close + SETTLE_NS)
        times = trace["time"]

        stored, crossings = True, []
        for other in written:
            node = trace[other["node"]]
            high = evaluate(other["node_level"], {other["state"]: new})
            stored = stored and (value_at(times, node, times[-1]) > self.vdd / 2) == high
            try:
                crossings.append(crossing(times, node, self.vdd / 2, launch - 1.0, high, "node") - launch)
            except SpiceError:
                crossings.append(None)
        moved = None if None in crossings else max(crossings)

        start = launch - ramp(constrained_slew)
        old_output = self.level(seen.low if old == 0 else not seen.low)
        swing = max((abs(level - old_output) for time, level in zip(times, trace[seen.output]) if time >= start),
                    default=0.0)
        return Capture(stored, swing, moved)

    def clock_capture(self, new, related_slew, constrained_slew, lead, width, low, seen):
        """One capture of `new` over a stored `1 - new`, which a first clock pulse puts in.

        lead: data reaches 50 % that long before the clock's rising 50 % point, which comes as soon as the data's
        ramp allows. With seen.clock_rest the clock rises again first, holds while the data may move, and falls
        to rest that long at the rail before the edge.
        width: a high clock pulse of that width, 50 % to 50 %, with data at `new` before it; with low, a low
        pulse, with data moved to `new` while the clock was high.
        moved: the master's crossing after the data edge or the falling clock, the slave's after the rising clock.
        """
        clock, data, state = self.flop["enable"], self.flop["data"], self.flop["state"]
        old = 1 - new
        waves = {pin: Wave(self.level(level)) for pin, level in seen.values.items()}
        waves[clock] = Wave(0.0).pulse(PRESET_NS, PRESET_NS + 0.5, SLEWS[1], self.vdd)
        waves[data] = Wave(self.level(old))
        start = PRESET_NS + 0.8
        if width is None and seen.clock_rest is None:
            edge = start + abs(lead) + ramp(related_slew) + ramp(constrained_slew)
            launch = edge - lead
            waves[clock].to(edge - ramp(related_slew) / 2, self.vdd, related_slew)
            waves[data].to(launch - ramp(constrained_slew) / 2, self.level(new), constrained_slew)
            watched, stop = self.flop["master"], edge + SETTLE_NS
        elif width is None:
            fall = start + 0.5 + abs(lead) + ramp(constrained_slew)
            edge = fall + ramp(SLEWS[1]) / 2 + seen.clock_rest + ramp(related_slew) / 2
            launch = edge - lead
            waves[clock].to(start, self.vdd, SLEWS[1]).to(fall - ramp(SLEWS[1]) / 2, 0.0, SLEWS[1]) \
                .to(edge - ramp(related_slew) / 2, self.vdd, related_slew)
            waves[data].to(launch - ramp(constrained_slew) / 2, self.level(new), constrained_slew)
            watched, stop = self.flop["master"], edge + SETTLE_NS
        elif not low:
            waves[data].to(start, self.level(new), constrained_slew)
            launch = start + 1.0 + ramp(related_slew) / 2
            waves[clock].pulse(launch, launch + width, related_slew, self.vdd)
            watched, stop = self.flop["node"], launch + abs(width) + ramp(related_slew) + SETTLE_NS
        else:
            waves[clock].to(start, self.vdd, SLEWS[1])
            waves[data].to(start + 0.5, self.level(new), constrained_slew)
            launch = start + 1.5 + ramp(related_slew) / 2
            waves[clock].pulse(launch, launch + width, related_slew, self.vdd, low=True)
            watched, stop = self.flop["master"], launch + abs(width) + ramp(related_slew) + SETTLE_NS
        trace = self.bench.transient(waves, {}, stop)

        times, node = trace["time"], trace[self.flop["node"]]
        high = evaluate(self.flop["node_level"], {state: new})
        stored = (value_at(times, node, times[-1]) > self.vdd / 2) == high
        old_output = self.level(seen.low if old == 0 else not seen.low)
        swing = max((abs(level - old_output) for time, level in zip(times, trace[seen.output])
                     if time >= launch - ramp(constrained_slew)), default=0.0)
        rising = high if watched == self.flop["node"] else evaluate(self.flop["master_level"], {data: new})
        try:
            moved = crossing(times, trace[watched], self.vdd / 2, launch - 1.0, rising, watched) - launch
        except SpiceError:
            moved = None
        return Capture(stored, swing, moved)

    def search(self, experiment, guess, step, spent=0, fails=()):
        """Least argument at which the experiment holds and the greatest at which it fails, in SEARCH_RUNS
        runs less those already spent on the point, from a guess or from arguments known to fail. The
        experiment holds above the boundary."""
        passes, fails = [], list(fails)
        argument = next_argument(passes, fails, step) if guess is None else guess
        for _ in range(SEARCH_RUNS - spent):
            (passes if experiment(argument) else fails).append(argument)
            if passes and fails and min(passes) - max(fails) <= RESOLUTION_NS:
                break
            argument = next_argument(passes, fails, step)
            if not passes or not fails:
                step *= 2
        if not passes or not fails:
            raise CharacteriseError(f"{self.job.cell}: the boundary is not bracketed in {SEARCH_RUNS} runs")
        return min(passes), max(fails)

    def worst(self, experiment, conditions, guess, step, spent=0):
        """The search under every condition at once. The first condition is searched, and each other is run once
        at the passing end. One that fails there goes to the front of the list, so that later points search it
        first, and is searched alone from that end, above which every condition before it holds."""
        first = conditions[0]
        passing, failing = self.search(lambda argument: experiment(argument, first), guess, step, spent)
        for condition in conditions[1:]:
            if experiment(passing, condition):
                continue
            conditions.remove(condition)
            conditions.insert(0, condition)
            passing, failing = self.search(lambda argument: experiment(argument, condition), None, step,
                                           fails=[passing])
        return passing, failing

    def window(self, group, new):
        """Setup and hold of one select (or a flip-flop's data) for one new level, over both slews, each the
        worst over the observed side states and, for a flip-flop's hold, over the clock's low times.

        Setup: the least lead that stores the new bit. Hold: the least delay after the enable closes (or the clock
        rises) at which a data edge leaves both the stored bit and the output alone."""
        half = self.vdd / 2
        # a flip-flop's master need only pass its trip point before the clock's own inverters shut its input,
        # so its rows start from half the master's move time
        share = 0.5 if self.flop else 1.0
        states = window_states(self.spec, group, self.bench.inputs)
        setups = holds = None
        size = len(CONSTRAINT_SLEWS)
        found_tables = {key: [[None] * size for _ in CONSTRAINT_SLEWS]
                        for key in ("setup", "hold", "setup_span", "hold_span")}
        offset = 0.0
        for j, constrained in enumerate(CONSTRAINT_SLEWS):
            moves = []
            for state in states if setups is None else setups[:1]:
                far = self.capture(group, new, CONSTRAINT_SLEWS[0], constrained, lead=FAR_NS, seen=state)
                if not far.stored or far.moved is None:
                    raise CharacteriseError(f"{self.job.cell}: a lead of {FAR_NS} ns does not store {new} in "
                                            f"{group['state']}")
                moves.append((far.moved, state))

            # setup searches first the state whose storage node moves last, and hold the other, because the node
            # that moves late also resists a late data edge; the searches reorder both lists as they go
            if setups is None:
                moves.sort(key=lambda pair: -pair[0])
                setups = [state for _, state in moves]
                holds = [state._replace(clock_rest=rest) for state in reversed(setups) for rest in CLOCK_REST_NS] \
                    if self.flop else setups[::-1]
            moved = moves[0][0]
            found = []
            for i, related in enumerate(CONSTRAINT_SLEWS):
                def stores(lead, state, related=related, constrained=constrained):
                    return self.capture(group, new, related, constrained, lead=lead, seen=state).stored

                def keeps(delay, state, related=related, constrained=constrained):
                    run = self.capture(group, new, related, constrained, lead=-delay, seen=state)
                    return not run.stored and run.swing < half

                # a row starts from the node's move time, corrected by what that guess missed in the row before
                step = constraint_step(related, constrained)
                guess = extrapolate(found, ramp(related)) if found else moved * share + offset
                passing, failing = self.worst(stores, setups, guess, step, spent=1 if i == 0 else 0)
                if not found:
                    offset = (passing + failing) / 2 - moved * share
                found.append((ramp(related), (passing + failing) / 2))
                found_tables["setup"][i][j] = passing
                found_tables["setup_span"][i][j] = passing - failing
                kept, lost = self.worst(keeps, holds, -failing, step)
                found_tables["hold"][i][j] = kept
                found_tables["hold_span"][i][j] = kept - lost
        return found_tables

    def width(self, low, new):
        """Least high pulse of the enable (or with low a low clock pulse) that stores `new` in every latch, as
        (passing, failing) brackets over the enable slews."""
        group = self.groups[0]
        far = self.capture(group, new, CONSTRAINT_SLEWS[0], SLEWS[1], width=FAR_NS, low=low)
        if not far.stored or far.moved is None:
            raise CharacteriseError(f"{self.job.cell}: a {'low' if low else 'high'} pulse of {FAR_NS} ns "
                                    f"does not store {new}")
        found, brackets = [], []
        for related in CONSTRAINT_SLEWS:
            def opens(value, related=related):
                return self.capture(group, new, related, SLEWS[1], width=value, low=low).stored

            # a flip-flop's least pulse lies within about half its move time on either side of that
            # time, so the first point of a row steps by that much
            step = constraint_step(related, SLEWS[1])
            if not found and self.flop:
                step = max(step, far.moved / 2)
            guess = extrapolate(found, ramp(related)) if found else far.moved
            passing, failing = self.search(opens, guess, step, spent=0 if found else 1)
            brackets.append((passing, failing))
            found.append((ramp(related), (passing + failing) / 2))
        return brackets

    # input energy

    def input_run(self, pin, values, stored, slew):
        """The pin toggles away from its resting level and back; every output and the stored bits must stay."""
        waves = {other: Wave(self.level(level)) for other, level in values.items()}
        rest = 0
        first = 0.5
        if self.flop:
            # a first clock pulse stores the bit, then the clock and data take their levels
            clock, data = self.flop["enable"], self.flop["data"]
            bit = stored[self.flop["state"]]
            waves[clock] = Wave(0.0).pulse(PRESET_NS, PRESET_NS + 0.5, SLEWS[1], self.vdd)
            if values.get(clock):
                waves[clock].to(1.2, self.vdd, SLEWS[1])
            if pin == data:
                rest = bit
            else:
                waves[data] = Wave(self.level(bit))
                if values[data] != bit:
                    waves[data].to(1.5, self.level(values[data]), SLEWS[1])
            first = 2.0
        elif self.latches:
            # the bits go in through the open enable before the pin moves
            rest = self.preset(waves, values, stored, pin)
            first = 2.0
        second = first + ramp(slew) + SETTLE_NS
        waves.setdefault(pin, Wave(self.level(rest))).to(first, self.level(1 - rest), slew) \
            .to(second, self.level(rest), slew)
        stop = second + ramp(slew) + SETTLE_NS
        trace = self.bench.transient(waves, {}, stop)

        # the storage nodes may bump while the enable and its complement cross, but must keep their side; a
        # flip-flop's master follows its data while the clock is low
        limits = {output: QUIET * self.vdd for output in self.bench.outputs}
        limits.update({group["node"]: self.vdd / 2 for group in self.groups})
        for name, limit in limits.items():
            levels = [level for time, level in zip(trace["time"], trace[name]) if time >= first - 0.1]
            if max(levels) - min(levels) > limit:
                raise CharacteriseError(f"{self.job.cell}: {name} moves by {max(levels) - min(levels):.3g} V while "
                                        f"{pin} toggles in state {values}, stored {stored}")
        results = {}
        for edge_start, rising in ((first, rest == 0), (second, rest == 1)):
            results["rise" if rising else "fall"] = energy(
                trace, edge_start, edge_start + ramp(slew) + SETTLE_NS * 0.9, self.vdd, self.leakage_mean, 0.0,
                False)
            if slew == SLEWS[REFERENCE[0]]:
                self.note_capacitance(trace, pin, edge_start, slew, rising)
        return results["rise"], results["fall"]

    def input_power(self, pin):
        states = quiet_states(self.spec, pin, self.bench.inputs)
        if not states:
            return None
        reference = SLEWS[REFERENCE[0]]
        runs = [((values, stored), self.input_run(pin, values, stored, reference)) for values, stored in states]
        (values, stored), measured = greatest_energy(runs)
        table = [measured if slew == reference else self.input_run(pin, values, stored, slew) for slew in SLEWS]
        return {"pin": pin, "when": "", "index_1": SLEWS, "rise_power": [rise for rise, _ in table],
                "fall_power": [fall for _, fall in table]}

    # leakage

    def leakage(self, states=None):
        """Leakage of the given states, or of all of them, into leakage_states, with the conditions that merge
        stored levels no pin shows."""
        if states is None:
            check_gates(self.job)
            states = leakage_states(self.spec)
        entries = []
        for levels, stored in states:
            nodes = self.node_levels(levels, stored)
            power, bound, found, outputs = self.bench.leakage(levels, nodes)
            for node, level in nodes.items():
                if (found[node] > self.vdd / 2) != bool(level):
                    raise CharacteriseError(f"{self.job.cell}: {node} did not hold {int(level)} with stored levels "
                                            f"{stored} in state {levels}")
            values = dict(levels, **stored)
            when = [pin if levels[pin] else f"!{pin}" for pin in self.bench.inputs]
            for pin, expression in self.spec["outputs"].items():
                expected = evaluate(expression, values)
                if (outputs[pin] > self.vdd / 2) != expected:
                    raise CharacteriseError(f"{self.job.cell}: {pin} is {outputs[pin]:.3g} V in state {values}")
                if self.groups:
                    when.append(pin if expected else f"!{pin}")
            state = {"when": "&".join(when), "inputs": levels, "stored": stored, "value": power}
            if bound:
                state["bound"] = True
            entries.append(state)
        self.result.update(merge_leakage(entries))
        self.leakage_mean = self.result["cell_leakage"]
        return entries

    def node_levels(self, levels, stored):
        """Levels of the storage nodes for one input vector and stored bits. A flip-flop's master follows the
        data while the clock is low, and holds the stored bit while it is high."""
        nodes = {}
        for group in self.groups:
            nodes[group["node"]] = evaluate(group["node_level"], {group["state"]: stored[group["state"]]})
        if self.flop:
            flop = self.flop
            data = stored[flop["state"]] if levels[flop["enable"]] else levels[flop["data"]]
            nodes[flop["master"]] = evaluate(flop["master_level"], {flop["data"]: data})
        return nodes

    def part(self, kind, args):
        """One part of the plan; see plan()."""
        if kind == "leakage":
            start, stop = args
            states = leakage_states(self.spec)
            if start == 0:
                check_gates(self.job)
            return self.leakage(states[start:stop])
        if kind == "arc":
            return self.combinational(*args)
        if kind == "enable":
            return self.enable_arc(*args)
        if kind == "window":
            index, new = args
            return self.window(self.groups[index], new)
        if kind == "width":
            return self.width(*args)
        if kind == "input":
            return self.input_power(*args)
        raise CharacteriseError(f"no part {kind}")


def check_gates(job):
    try:
        check_extracted(job.netlist, job.cell)
    except GateError as error:
        raise CharacteriseError(str(error))


def leakage_entries(outcomes):
    """The states of every leakage part in the order of the parts, whichever order the workers finished in."""
    names = sorted((name for name in outcomes if re.fullmatch(r"leakage\d+", name)), key=lambda name: int(name[7:]))
    return [entry for name in names for entry in outcomes[name]["value"]]


def merge_leakage(entries):
    """Conditions, each the mean of the states that it holds, since stored levels that no pin shows share one."""
    merged = {}
    for entry in entries:
        merged.setdefault(entry["when"], []).append(entry)
    leakage = []
    for when, members in merged.items():
        condition = {"when": when, "value": sum(member["value"] for member in members) / len(members)}
        if all(member.get("bound") for member in members):
            condition["bound"] = True
        leakage.append(condition)
    mean = sum(entry["value"] for entry in entries) / len(entries)
    return {"leakage_states": entries, "leakage": leakage, "cell_leakage": mean}


# parts and workers

@dataclass
class Part:
    job: Job
    kind: str
    args: tuple
    name: str
    leakage_mean: float = 0.0


# leakage runs in parts of this many states; every circuit that one ngspice loads makes its next load slower
# (0.5 s at first, 1 s after 40 loads of RMUX4), and the parts spread a wide cell's states over the workers
LEAKAGE_CHUNK = 16

# parts start in this order, leakage first because the arcs and input energies subtract it; the rest roughly by
# their run counts, so that the longest start early
ORDER = ("leakage", "window", "enable", "arc", "width", "input")


def plan(job):
    """The parts of one cell at one corner: leakage first, then the parts that subtract it from their energies
    (arcs and input energy), and the constraint parts, which need nothing before them."""
    spec = job.spec
    groups = storage_groups(spec)
    enable = groups[0]["enable"] if groups else None
    inputs, outputs = spec["inputs"], list(spec["outputs"])
    count = len(leakage_states(spec))
    first = [Part(job, "leakage", (start, min(start + LEAKAGE_CHUNK, count)), f"leakage{number}")
             for number, start in enumerate(range(0, count, LEAKAGE_CHUNK))]
    for index, group in enumerate(groups):
        first += [Part(job, "window", (index, new), f"window-{group['state']}-{new}") for new in (1, 0)]
    for low in (False, True) if spec["kind"] == "flip_flop" else (False,) if groups else ():
        first += [Part(job, "width", (low, new), f"width-{'low' if low else 'high'}-{new}") for new in (1, 0)]

    after = []
    for output in outputs:
        if spec["kind"] != "flip_flop":
            after += [Part(job, "arc", (related, output), f"arc-{related}-{output}") for related in inputs
                      if related != enable]
        if groups:
            after.append(Part(job, "enable", (output,), f"enable-{output}"))
    if groups:
        after += [Part(job, "input", (pin,), f"input-{pin}") for pin in inputs]
    return first, after


def work(part):
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    try:
        characteriser = Characteriser(part.job, part.job.folder / part.name)
        characteriser.leakage_mean = part.leakage_mean
        value = characteriser.part(part.kind, part.args)
        spice = characteriser.bench.spice
        counts = (characteriser.bench.transients, spice.runs - characteriser.bench.transients)
    except (CharacteriseError, SpiceError) as error:
        return part, None, str(error)
    return part, {"value": value, "capacitance": characteriser.capacitance, "counts": counts}, None


def assemble(job, outcomes):
    """The result of one cell from its parts, in the order of a run from start to end."""
    spec = job.spec
    corner = job.corner
    groups = storage_groups(spec)
    enable = groups[0]["enable"] if groups else None
    result = {"cell": job.cell, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
              "temp": corner.temp, "pins": {}, "arcs": [], "constraints": [], "input_power": []}
    result.update(merge_leakage(leakage_entries(outcomes)))

    for output in spec["outputs"]:
        if spec["kind"] != "flip_flop":
            result["arcs"] += [outcomes[f"arc-{related}-{output}"]["value"] for related in spec["inputs"]
                               if related != enable]
        if groups:
            result["arcs"].append(outcomes[f"enable-{output}"]["value"])

    for group in groups:
        tables = {new: outcomes[f"window-{group['state']}-{new}"]["value"] for new in (1, 0)}
        for kind in ("setup", "hold"):
            result["constraints"].append({
                "pin": group["data"], "related": enable,
                "type": f"{kind}_{'rising' if spec['kind'] == 'flip_flop' else 'falling'}",
                "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS, "rise_constraint": tables[1][kind],
                "fall_constraint": tables[0][kind],
                "resolution": {"rise": tables[1][f"{kind}_span"], "fall": tables[0][f"{kind}_span"]}})
    if groups:
        width = {"pin": enable, "related": enable, "type": "min_pulse_width", "index_1": CONSTRAINT_SLEWS}
        resolution = {}
        for low, key in ((False, "rise"), (True, "fall")):
            if f"width-{'low' if low else 'high'}-1" not in outcomes:
                continue
            pairs = [widest(pair) for pair in zip(*(outcomes[f"width-{'low' if low else 'high'}-{new}"]["value"]
                                                    for new in (1, 0)))]
            width[f"{key}_constraint"] = [passing for passing, _ in pairs]
            resolution[key] = [passing - failing for passing, failing in pairs]
        width["resolution"] = resolution if spec["kind"] == "flip_flop" else resolution["rise"]
        result["constraints"].append(width)

        for pin in spec["inputs"]:
            entry = outcomes[f"input-{pin}"]["value"]
            if entry is not None:
                result["input_power"].append(entry)

    capacitance = {pin: {"rise": [], "fall": []} for pin in spec["inputs"]}
    for outcome in outcomes.values():
        for pin, values in outcome["capacitance"].items():
            for key in ("rise", "fall"):
                capacitance[pin][key] += values[key]
    for pin, values in capacitance.items():
        try:
            result["pins"][pin] = pin_capacitance(values)
        except CharacteriseError as error:
            raise CharacteriseError(f"{job.cell} {pin}: {error}")
    result["transient_runs"] = sum(outcome["counts"][0] for outcome in outcomes.values())
    result["operating_points"] = sum(outcome["counts"][1] for outcome in outcomes.values())
    result["parts"] = len(outcomes)
    return result


def check_spec(name, spec, source):
    """The keys that the characteriser reads, so that a garbled description fails before any run."""
    where = f"{source}: {name}"
    for key in ("kind", "inputs", "outputs"):
        if key not in spec:
            raise CharacteriseError(f"{where} has no {key}")
    keys = {"latch": ("state", "enable", "data", "node", "node_level"),
            "flip_flop": ("state", "enable", "data", "node", "node_level", "master", "master_level")}
    kind = spec["kind"]
    own = {"latch": ("latch", "latches"), "flip_flop": ("flip_flop",)}.get(kind, ())
    mine = [key for key in own if key in spec]
    others = [key for key in ("latch", "latches", "flip_flop") if key in spec and key not in own]
    if own and not mine:
        raise CharacteriseError(f"{where} is a {kind.replace('_', '-')} with no {kind} group")
    if others:
        raise CharacteriseError(f"{where} is a {kind} with a {others[0]} group")
    if not own:
        return
    if len(mine) > 1:
        raise CharacteriseError(f"{where} gives both latch and latches")
    groups = spec[mine[0]] if mine[0] == "latches" else [spec[mine[0]]]
    if not isinstance(groups, list) or not groups or not all(isinstance(group, dict) for group in groups):
        raise CharacteriseError(f"{where} is a {kind.replace('_', '-')} with no {kind} group")
    for group in groups:
        missing = [key for key in keys[kind] if not isinstance(group.get(key), str)]
        if missing:
            raise CharacteriseError(f"{where}: {kind} has no {', '.join(missing)}")
        for key in ("enable", "data"):
            if group[key] not in spec["inputs"]:
                raise CharacteriseError(f"{where}: {kind} {key} {group[key]} is not an input")
        for key in ("node_level", "master_level") if kind == "flip_flop" else ("node_level",):
            names = set(re.findall(r"[A-Za-z_]\w*", group[key]))
            allowed = {group["data"]} if key == "master_level" else {group["state"]}
            if not names <= allowed:
                raise CharacteriseError(f"{where}: {kind} {key} {group[key]!r} may name only "
                                        f"{', '.join(sorted(allowed))}")

    # the latches of one cell share their enable and nothing else
    if len({group["enable"] for group in groups}) > 1:
        raise CharacteriseError(f"{where}: the latches have more than one enable")
    for key in ("state", "data", "node"):
        names = [group[key] for group in groups]
        if len(set(names)) != len(names):
            raise CharacteriseError(f"{where}: two latches share their {key} {names[0]}")
    if any(group["data"] == group["enable"] for group in groups):
        raise CharacteriseError(f"{where}: the {kind} enable is also its data")


def read_corners(config, names, root=Path(".")):
    corners = {}
    pending, seen = [Path(config)], set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            raise CharacteriseError(f"{path}: included twice")
        seen.add(path.resolve())
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for entry in data.get("corner", []):
            missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
            if missing:
                raise CharacteriseError(f"{path}: a corner has no {', '.join(missing)}")
            if entry["name"] in corners:
                raise CharacteriseError(f"{path}: corner {entry['name']} given twice")
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]))

        # includes are paths from the project's root, as signoff reads them
        include = data.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
    missing = [name for name in names if name not in corners]
    if missing:
        raise CharacteriseError(f"{config}: no corner {', '.join(missing)}")
    return [corners[name] for name in names]


def read_areas(lef, names):
    areas = {}
    macro = None
    for line in Path(lef).read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            areas[macro] = round(float(words[1]) * float(words[3]), 6)
            macro = None
    missing = [name for name in names if name not in areas]
    if missing:
        raise CharacteriseError(f"{lef}: no MACRO with a SIZE for {', '.join(missing)}")
    return areas


def run_parts(jobs, workers):
    """Every part of every job over the workers. Returns the results and the failures, both by (cell, corner)."""
    ready, waiting, outcomes, results, failures = [], {}, {}, {}, {}
    remaining = {}
    for number, job in enumerate(jobs):
        key = (job.cell, job.corner.name)
        first, after = plan(job)
        ready += first
        waiting[key] = after
        outcomes[key] = {}
        remaining[key] = len(first) + len(after)
        remaining[(key, "leakage")] = sum(part.kind == "leakage" for part in first)
    position = {job.cell: number for number, job in enumerate(jobs)}

    def next_part():
        ready.sort(key=lambda part: (ORDER.index(part.kind), position[part.job.cell]))
        return ready.pop(0)

    # a fresh process for every part, because libngspice keeps its state for the life of the process
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=1) as pool:
        running = {}
        while ready or running:
            while ready and len(running) < workers:
                part = next_part()
                running[pool.submit(work, part)] = part
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                part = running.pop(future)
                try:
                    part, outcome, error = future.result()
                except BrokenProcessPool as broken:
                    outcome, error = None, f"a worker died in {part.name} ({broken})"
                key = (part.job.cell, part.job.corner.name)
                if key in failures:
                    continue
                if error:
                    failures[key] = error
                    ready[:] = [other for other in ready if (other.job.cell, other.job.corner.name) != key]
                    continue
                outcomes[key][part.name] = outcome
                remaining[key] -= 1
                if part.kind == "leakage":
                    remaining[(key, "leakage")] -= 1
                    if not remaining[(key, "leakage")]:
                        mean = merge_leakage(leakage_entries(outcomes[key]))
                        for follower in waiting.pop(key):
                            follower.leakage_mean = mean["cell_leakage"]
                            ready.append(follower)
                if not remaining[key]:
                    job = part.job
                    try:
                        results[key] = assemble(job, outcomes[key])
                    except CharacteriseError as failure:
                        failures[key] = str(failure)
                        continue
                    result = results[key]
                    print(f"{job.corner.name} {job.cell}: {result['transient_runs']} transient runs, "
                          f"{result['operating_points']} operating points in {result['parts']} parts", flush=True)
    return results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixrowdecks.characterise")
    parser.add_argument("--cells", required=True, help="cell descriptions (cells/ixrow33.json)")
    parser.add_argument("--limits", required=True,
                        help="signoff configuration or limits file, whose includes add their corners")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--netlists", required=True, help="folder of extracted netlists")
    parser.add_argument("--lef", required=True, help="the library LEF, for cell areas")
    parser.add_argument("--out", required=True, help="folder for CORNER/CELL.json")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="workers, each with its own ngspice")
    parser.add_argument("--budget", type=int, required=True, help="most transient runs a corner")
    parser.add_argument("names", nargs="*", metavar="CELL")
    args = parser.parse_args(argv)

    try:
        with open(args.cells) as handle:
            cells = json.load(handle)
        names = args.names or list(cells)
        unknown = [name for name in names if name not in cells]
        if unknown:
            raise CharacteriseError(f"{args.cells}: no cell {', '.join(unknown)}")
        for name in names:
            check_spec(name, cells[name], args.cells)
        corners = read_corners(args.limits, args.corner)
        areas = read_areas(args.lef, names)
    except (OSError, ValueError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = Path(args.out).resolve()
    jobs = []
    for corner in corners:
        for name in names:
            spec = cells[name]
            if spec["kind"] in ("physical",):
                continue
            folder = out / "runs" / corner.name / name
            netlist = (Path(args.netlists) / f"{name}.spice").resolve()
            jobs.append(Job(name, spec, corner, netlist, folder, pdk_root))

    results, failed = run_parts(jobs, max(1, args.jobs))
    failures = [f"{cell} at {corner}: {error}" for (cell, corner), error in failed.items()]
    broken = {corner for _, corner in failed}
    transients = {corner.name: 0 for corner in corners}
    points = {corner.name: 0 for corner in corners}
    for (cell, corner), result in results.items():
        transients[corner] += result["transient_runs"]
        points[corner] += result["operating_points"]
        result["area_um2"] = areas[cell]
    for corner in corners:
        for name in names:
            if cells[name]["kind"] == "physical":
                results[(name, corner.name)] = {
                    "cell": name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
                    "temp": corner.temp, "area_um2": areas[name], "transient_runs": 0, "operating_points": 0}
    for corner, count in transients.items():
        print(f"{corner}: {count} transient runs (budget {args.budget}), {points[corner]} operating points")
        if count > args.budget:
            failures.append(f"{corner}: {count} transient runs exceed the budget of {args.budget}")
            broken.add(corner)

    # a corner that failed anywhere writes nothing
    for (cell, corner), result in results.items():
        if corner not in broken:
            path = out / corner / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
    for failure in failures:
        print(f"characterise: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
