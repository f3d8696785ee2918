import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ixrowdecks.liberty import (LibertyError, STATE_GROUPS, clock_pin, data_input, number_text, parse_numbers,
                                read_cells, read_liberty, state_of)

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECK_EDGES = {"rising": "posedge", "falling": "negedge"}
DATA_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])")


class VerilogError(Exception):
    pass


# liberty function to verilog expression

def _tokens(function):
    tokens = []
    position = 0
    text = function.rstrip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"cannot read function {function!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    if not tokens:
        raise VerilogError("empty function")
    return tokens


class Expression:
    def __init__(self, function, names):
        self.function = function
        self.tokens = _tokens(function)
        self.position = 0
        self.names = names

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise VerilogError(f"function {self.function!r} ends early")
        self.position += 1
        return token

    def parse(self):
        tree = self.any_of()
        if self.peek() is not None:
            raise VerilogError(f"function {self.function!r}: unexpected {self.peek()!r}")
        return tree

    def any_of(self):
        tree = self.all_of()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("|", tree, self.all_of())
        return tree

    def all_of(self):
        tree = self.exclusive()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return tree
            tree = ("&", tree, self.exclusive())

    def exclusive(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.unary())
        return tree

    def unary(self):
        token = self.take()
        if token == "!":
            tree = ("~", self.unary())
        elif token == "(":
            tree = self.any_of()
            if self.take() != ")":
                raise VerilogError(f"function {self.function!r}: unbalanced parentheses")
        elif token in ("0", "1"):
            tree = f"1'b{token}"
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in self.names:
                raise VerilogError(f"function {self.function!r} names {token}, not a port or state")
            tree = token
        else:
            raise VerilogError(f"function {self.function!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            tree = ("~", tree)
        return tree


def _text(tree, parent=None):
    if isinstance(tree, str):
        return tree
    if tree[0] == "~":
        return "~" + _text(tree[1], "~")
    text = f" {tree[0]} ".join(_text(part, tree[0]) for part in tree[1:])
    return text if parent is None or parent == tree[0] else f"({text})"


def verilog_expression(function, names):
    return _text(Expression(function, set(names)).parse())


# liberty tables

@dataclass
class Table:
    variables: list
    indexes: list
    values: list

    def at(self, slew, load, where):
        point = []
        for variable in self.variables:
            if "transition" in variable:
                point.append(slew)
            elif "capacitance" in variable:
                point.append(load)
            else:
                raise VerilogError(f"{where}: no slew or load axis {variable}")
        return _interpolate(self.values, self.indexes, point, where)


def _segment(index, value, where):
    if len(index) == 1:
        return 0, 0, 0.0
    slack = 1e-9 * max(1.0, abs(index[-1]))
    if value < index[0] - slack or value > index[-1] + slack:
        raise VerilogError(f"{where}: {value:.12g} lies outside the index "
                           f"{number_text(index[0])} to {number_text(index[-1])}")
    for i in range(len(index) - 1):
        if value <= index[i + 1] or i == len(index) - 2:
            share = (value - index[i]) / (index[i + 1] - index[i])
            return i, i + 1, min(1.0, max(0.0, share))


def _interpolate(values, indexes, point, where):
    if len(indexes) == 1:
        low, high, share = _segment(indexes[0], point[0], where)
        row = values[0]
        return row[low] + share * (row[high] - row[low])
    i0, i1, s = _segment(indexes[0], point[0], where)
    j0, j1, t = _segment(indexes[1], point[1], where)
    return ((1 - s) * (1 - t) * values[i0][j0] + (1 - s) * t * values[i0][j1]
            + s * (1 - t) * values[i1][j0] + s * t * values[i1][j1])


class Library:
    def __init__(self, path):
        self.path = str(path)
        self.group = read_liberty(path)
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in self.group.children(kind):
                if template.args:
                    self.templates[template.args[0]] = template

    def fail(self, group, message):
        raise VerilogError(f"{self.path}:{group.line}: {message}")

    def index(self, group, number):
        values = group.values(f"index_{number}")
        if values is None:
            return None
        if len(values) != 1:
            self.fail(group, f"index_{number} must be one quoted list")
        index = parse_numbers(values[0], self.path, group.line)
        if any(b <= a for a, b in zip(index, index[1:])):
            self.fail(group, f"index_{number} is not increasing")
        return index

    def table(self, group):
        if len(group.args) != 1 or group.args[0] not in self.templates:
            self.fail(group, f"{group.kind} names no known template")
        template = self.templates[group.args[0]]
        variables = [template.attributes[key] for key in ("variable_1", "variable_2") if key in template.attributes]
        indexes = []
        for number in range(1, len(variables) + 1):
            index = self.index(group, number) or self.index(template, number)
            if index is None:
                self.fail(group, f"{group.kind} has no index_{number}")
            indexes.append(index)
        if not indexes:
            self.fail(group, f"template {group.args[0]} has no variables")

        rows = group.values("values")
        if not rows:
            self.fail(group, f"{group.kind} has no values")
        values = [parse_numbers(row, self.path, group.line) for row in rows]
        shape = (1, len(indexes[0])) if len(indexes) == 1 else (len(indexes[0]), len(indexes[1]))
        if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
            self.fail(group, f"{group.kind} values do not match a {shape[0]}x{shape[1]} table")
        return Table(variables, indexes, values)


# cell checks against the library

def _pins(library, cell):
    pins = {}
    for pin in cell.children("pin"):
        if len(pin.args) != 1:
            library.fail(pin, "pin group needs one name")
        pins[pin.args[0]] = pin
    return pins


def _agree(library, name, spec, cell):
    pins = _pins(library, cell)
    wanted = {pin: "input" for pin in spec["inputs"]} | {pin: "output" for pin in spec["outputs"]}
    given = {pin: group.attributes.get("direction") for pin, group in pins.items()}
    if given != wanted:
        library.fail(cell, f"cell {name} has pins {given}, the cell list {wanted}")
    for pin, function in spec["outputs"].items():
        text = pins[pin].attributes.get("function", "")
        if text.replace(" ", "") != function.replace(" ", ""):
            library.fail(pins[pin], f"{name}.{pin} function {text!r} differs from {function!r}")
    state = state_of(spec)
    if state:
        group, keys = STATE_GROUPS[spec["kind"]]
        found = cell.children(group)
        if len(found) != 1 or found[0].args[:1] != [state["state"]]:
            library.fail(cell, f"cell {name} needs one {group} ({state['state']}, ...) group")
        for attribute, key in keys:
            if found[0].attributes.get(attribute) != state[key]:
                library.fail(found[0], f"{name} {group} {attribute} differs from {state[key]!r}")
    return pins


# specify entries

def _delay(library, timing, key, slew, load):
    tables = timing.children(key)
    if len(tables) != 1:
        library.fail(timing, f"timing group needs one {key} table")
    return library.table(tables[0]).at(slew, load, f"{library.path}:{tables[0].line}: {key}")


def paths(library, name, spec, pins, slew, load):
    names = set(spec["inputs"]) | set(spec["outputs"])
    state = state_of(spec)
    worst = {}
    for output in spec["outputs"]:
        for timing in pins[output].children("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if related not in spec["inputs"]:
                library.fail(timing, f"{name}.{output} timing related to {related!r}, not an input")
            if kind != "combinational" and kind not in EDGES:
                library.fail(timing, f"{name}.{output} timing type {kind} has no specify path")
            rise = _delay(library, timing, "cell_rise", slew, load)
            fall = _delay(library, timing, "cell_fall", slew, load)

            # conditional arcs of one pair fold into one path at their slowest, which keeps the
            # model pessimistic without state-dependent paths
            key = (related, output, kind)
            if key in worst:
                rise, fall = max(rise, worst[key][0]), max(fall, worst[key][1])
            worst[key] = (rise, fall)

    lines = []
    for (related, output, kind), (rise, fall) in worst.items():
        delays = f"({number_text(rise)}, {number_text(fall)})"
        if kind == "combinational":
            lines.append(f"({related} => {output}) = {delays};")
            continue
        if state is None:
            raise VerilogError(f"{name}: edge arc {related} to {output} in a cell with no stored state")
        function = spec["outputs"][output].replace(" ", "")
        polarity = {state["state"]: "+:", "!" + state["state"]: "-:"}.get(function, ":")
        source = verilog_expression(data_input(spec), names)
        lines.append(f"({EDGES[kind]} {related} => ({output} {polarity} {source})) = {delays};")
    return lines


def checks(library, name, spec, pins, slew):
    limits = {}
    widths = []
    for pin in spec["inputs"]:
        for timing in pins[pin].children("timing"):
            kind = timing.attributes.get("timing_type", "")
            related = timing.attributes.get("related_pin")
            if related not in spec["inputs"]:
                library.fail(timing, f"{name}.{pin} check related to {related!r}, not an input")
            if kind == "min_pulse_width":
                for key, edge in DATA_EDGES.items():
                    for table in timing.children(key):
                        width = library.table(table).at(slew, 0.0, f"{library.path}:{table.line}: {key}")
                        widths.append(f"$width({edge} {pin}, {number_text(width)});")
                continue
            check, _, edge = kind.partition("_")
            if check not in ("setup", "hold") or edge not in CHECK_EDGES:
                library.fail(timing, f"{name}.{pin} timing type {kind!r} is not a setup, hold or pulse width")
            for key, data_edge in DATA_EDGES.items():
                tables = timing.children(key)
                if len(tables) != 1:
                    library.fail(timing, f"{kind} check needs one {key} table")
                value = library.table(tables[0]).at(slew, 0.0, f"{library.path}:{tables[0].line}: {key}")
                entry = limits.setdefault((CHECK_EDGES[edge], related, data_edge, pin), {})
                if check in entry:
                    library.fail(timing, f"{name}.{pin} has two {kind} checks against {related}")
                entry[check] = value

    # a hold limit is often negative, which only $setuphold allows
    lines = []
    for (edge, related, data_edge, pin), entry in limits.items():
        reference, data = f"{edge} {related}", f"{data_edge} {pin}"
        if "setup" in entry and "hold" in entry:
            lines.append(f"$setuphold({reference}, {data}, {number_text(entry['setup'])}, "
                         f"{number_text(entry['hold'])});")
        elif "setup" in entry:
            lines.append(f"$setup({data}, {reference}, {number_text(entry['setup'])});")
        else:
            lines.append(f"$hold({reference}, {data}, {number_text(entry['hold'])});")
    return lines + widths


def write_module(library, name, spec, slew, load):
    cells = {cell.args[0]: cell for cell in library.group.children("cell") if cell.args}
    if name not in cells:
        raise VerilogError(f"{library.path}: no cell {name}")
    cell = cells[name]
    pins = _agree(library, name, spec, cell)

    ports = list(spec["inputs"]) + list(spec["outputs"])
    state = state_of(spec)
    names = ports + ([state["state"]] if state else [])
    lines = ["`celldefine", f"module {name} ({', '.join(ports)});"]
    if spec["inputs"]:
        lines.append(f"  input {', '.join(spec['inputs'])};")
    if spec["outputs"]:
        lines.append(f"  output {', '.join(spec['outputs'])};")

    if state:
        lines.append(f"  reg {state['state']};")
        lines.append("")
        if spec["kind"] == "latch":
            enable = verilog_expression(clock_pin(spec), names)
            data = verilog_expression(data_input(spec), names)
            lines += ["  always @*", f"    if ({enable})", f"      {state['state']} = {data};"]
    if spec["outputs"]:
        lines.append("")
    for pin, function in spec["outputs"].items():
        lines.append(f"  assign {pin} = {verilog_expression(function, names)};")

    entries = paths(library, name, spec, pins, slew, load) + checks(library, name, spec, pins, slew)
    if entries:
        lines += ["", "  specify"] + [f"    {entry}" for entry in entries] + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return lines


def write_verilog(library, cells, slew, load, source):
    lines = [
        f"// generated by ixrowdecks/verilog.py from {source}",
        f"// specify delays are the Liberty tables of {source} at an input slew of {number_text(slew)} ns "
        f"and a load of {number_text(load)} pF",
        "`timescale 1ns/1ps",
    ]
    for name, spec in cells.items():
        lines.append("")
        lines += write_module(library, name, spec, slew, load)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixrowdecks.verilog",
                                     description="Write behavioural Verilog models with specify delays from Liberty.")
    parser.add_argument("--cells", required=True, help="cell list (JSON)")
    parser.add_argument("--slew", required=True, type=float, help="input slew in ns")
    parser.add_argument("--load", required=True, type=float, help="output load in pF")
    parser.add_argument("--out", required=True, help="Verilog file to write")
    parser.add_argument("liberty", help="Liberty library to take the delays from")
    args = parser.parse_args(argv)

    try:
        if not (math.isfinite(args.slew) and math.isfinite(args.load)) or args.slew < 0 or args.load < 0:
            raise VerilogError("--slew and --load must be finite and not negative")
        cells = read_cells(args.cells)
        library = Library(args.liberty)
        text = write_verilog(library, cells, args.slew, args.load, args.liberty)
    except (VerilogError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
