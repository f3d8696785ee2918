import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ixrowdecks import rules as rule_table

DBU = 0.001
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def load_rules(path):
    try:
        return rule_table.load(path)
    except rule_table.RuleError as error:
        raise LefError(str(error))


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    rectangles: list
    gate_area: int = 0
    diffusion_area: int = 0


@dataclass
class Macro:
    name: str
    klass: str
    width: int
    height: int
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)


# schematic pin directions

def read_pininfo(spice_dir, name):
    path = Path(spice_dir) / f"{name}.spice"
    if not path.is_file():
        raise LefError(f"{name}: no spice view {path}")

    pins = {}
    found = False
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head == "*.pininfo":
            for word in words[1:]:
                pin, _, code = word.partition(":")
                if not pin or code not in DIRECTIONS:
                    raise LefError(f"{path}:{number}: cannot read PININFO entry {word!r}")
                if pin in pins:
                    raise LefError(f"{path}:{number}: pin {pin} listed twice in PININFO")
                pins[pin] = DIRECTIONS[code]

    if not found:
        raise LefError(f"{path}: no .subckt {name}")
    if not pins:
        raise LefError(f"{path}: .subckt {name} has no *.PININFO line")
    return pins


# layout

def layer_index(layout, rules, name):
    number, datatype = rules["layers"][name]
    return layout.layer(number, datatype)


def read_layout(gds, name):
    if not gds.is_file():
        raise LefError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: cannot read GDS ({error})")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell named {name}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise LefError(f"{gds}: database unit {layout.dbu} um, expected {DBU} um")
    cell.flatten(True)
    return layout, cell


def cell_box(layout, cell, rules):
    index = layer_index(layout, rules, "prBoundary.boundary")
    shapes = [shape for shape in cell.shapes(index).each() if not shape.is_text()]
    if len(shapes) != 1:
        raise LefError(f"{cell.name}: {len(shapes)} prBoundary shapes, expected one rectangle")
    polygon = shapes[0].polygon
    if polygon is None or not polygon.is_box():
        raise LefError(f"{cell.name}: prBoundary is not a rectangle")

    box = polygon.bbox()
    site = round(rules["row"]["site_width_um"] / DBU)
    height = round(rules["row"]["height_um"] / DBU)
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary starts at ({um(box.left)}, {um(box.bottom)}), not at the origin")
    if box.width() % site:
        raise LefError(f"{cell.name}: width {um(box.width())} um is not a multiple of the {um(site)} um site")
    if box.height() != height:
        raise LefError(f"{cell.name}: height {um(box.height())} um is not the row height {um(height)} um")
    return box


def rectangles(region, what):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not piece.is_box():
                box = piece.bbox()
                raise LefError(f"{what} is not Manhattan near ({um(box.left)}, {um(box.bottom)})")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def flat(cell, index):
    return db.Region(cell.begin_shapes_rec(index))


# nets, pins and antenna areas

def read_macro(gds, rules, spice_dir):
    name = gds.stem
    directions = read_pininfo(spice_dir, name)
    layout, cell = read_layout(gds, name)
    box = cell_box(layout, cell, rules)

    pins = rules["pins"]
    metal_index = layer_index(layout, rules, pins["layer"])
    pin_index = layer_index(layout, rules, pins["pin_layer"])
    label_index = layer_index(layout, rules, pins["label_layer"])
    activ_index = layer_index(layout, rules, "Activ.drawing")
    poly_index = layer_index(layout, rules, "GatPoly.drawing")
    cont_index = layer_index(layout, rules, "Cont.drawing")
    via_index = layer_index(layout, rules, "Via1.drawing")
    metal2_index = layer_index(layout, rules, "Metal2.drawing")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = l2n.make_polygon_layer(activ_index, "activ")
    poly = l2n.make_polygon_layer(poly_index, "poly")
    cont = l2n.make_polygon_layer(cont_index, "cont")
    metal = l2n.make_polygon_layer(metal_index, "metal")
    pin_layer = l2n.make_polygon_layer(pin_index, "pin")
    via = l2n.make_polygon_layer(via_index, "via1")
    metal2 = l2n.make_polygon_layer(metal2_index, "metal2")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")

    for conductor in (diffusion, poly, cont, metal, pin_layer, via, metal2):
        l2n.connect(conductor)
    l2n.connect(metal, via)
    l2n.connect(via, metal2)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metal)
    l2n.connect(metal, pin_layer)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(name)

    pin_nets = []
    if circuit is not None:
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, pin_layer, True).merged()
            if not shapes.is_empty():
                pin_nets.append([net, shapes, set()])

    # labels to nets
    for shape in cell.shapes(label_index).each():
        if not shape.is_text():
            continue
        point = db.Point(shape.text.x, shape.text.y)
        hits = [entry for entry in pin_nets if any(p.inside(point) for p in entry[1].each())]
        if not hits:
            raise LefError(f"{name}: label {shape.text_string} at ({um(point.x)}, {um(point.y)}) "
                           f"lies outside every pin shape")
        hits[0][2].add(shape.text_string)

    by_name = {}
    for net, shapes, labels in pin_nets:
        where = shapes.bbox()
        if not labels:
            raise LefError(f"{name}: pin shape at ({um(where.left)}, {um(where.bottom)}) has no label")
        if len(labels) > 1:
            raise LefError(f"{name}: pins {', '.join(sorted(labels))} are shorted")
        label = labels.pop()
        if label in by_name:
            raise LefError(f"{name}: pin {label} is split into unconnected pieces")
        by_name[label] = (net, shapes)

    for label in directions:
        if label not in by_name:
            raise LefError(f"{name}: pin {label} of PININFO has no pin shape")
    for label in by_name:
        if label not in directions:
            raise LefError(f"{name}: pin shape {label} is not in PININFO")

    gate = flat(cell, activ_index) & flat(cell, poly_index)
    macro = Macro(name, macro_class(name, rules), box.width(), box.height())
    for label, direction in directions.items():
        net, shapes = by_name[label]
        use = SUPPLIES.get(label, "SIGNAL") if direction == "INOUT" else "SIGNAL"
        pin = Pin(label, direction, use, rectangles(shapes, f"{name} pin {label}"))
        if use == "SIGNAL":
            pin.gate_area = (gate & l2n.shapes_of_net(net, poly, True)).area()
            pin.diffusion_area = l2n.shapes_of_net(net, diffusion, True).area()
        if direction == "INPUT" and not pin.gate_area and not pin.diffusion_area:
            raise LefError(f"{name}: input {label} reaches no gate and no diffusion")
        if direction == "OUTPUT" and not pin.diffusion_area:
            raise LefError(f"{name}: output {label} reaches no diffusion")
        macro.pins.append(pin)

    # internal Metal2 straps are obstructions as a whole, since no pin is on Metal2
    obstruction = flat(cell, metal_index) - flat(cell, pin_index)
    macro.obstructions = [(rules["pins"]["layer"].split(".")[0],
                           rectangles(obstruction, f"{name} Metal1 obstruction"))]
    upper = flat(cell, metal2_index)
    if not upper.is_empty():
        macro.obstructions.append(("Metal2", rectangles(upper, f"{name} Metal2 obstruction")))
    return macro


def macro_class(name, rules):
    if name == rules["taps"]["cell"]:
        return "CORE WELLTAP"
    if name.startswith("FILL"):
        return "CORE SPACER"
    return "CORE"


# text

def um(value):
    return f"{value / 1000:.3f}"


def area(value):
    return f"{value / 1000000:.6f}"


def rect(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def write_lef(macros, rules):
    row = rules["row"]
    metal = rules["pins"]["layer"].split(".")[0]
    site = row["site_name"]
    lines = [
        "# generated by ixrowdecks/lef.py from the cell GDS, spice views and rule table",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {round(1 / DBU)} ;",
        "END UNITS",
        "",
        f"SITE {site}",
        "  CLASS CORE ;",
        f"  SYMMETRY {row['symmetry']} ;",
        f"  SIZE {um(round(row['site_width_um'] / DBU))} BY {um(round(row['height_um'] / DBU))} ;",
        f"END {site}",
    ]

    for macro in macros:
        lines += [
            "",
            f"MACRO {macro.name}",
            f"  CLASS {macro.klass} ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {macro.name} 0 0 ;",
            f"  SIZE {um(macro.width)} BY {um(macro.height)} ;",
            "  SYMMETRY X Y ;",
            f"  SITE {site} ;",
        ]
        for pin in macro.pins:
            lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
            if pin.use != "SIGNAL":
                lines.append("    SHAPE ABUTMENT ;")
            if pin.gate_area:
                lines.append(f"    ANTENNAGATEAREA {area(pin.gate_area)} LAYER {metal} ;")
            if pin.diffusion_area:
                lines.append(f"    ANTENNADIFFAREA {area(pin.diffusion_area)} LAYER {metal} ;")
            lines += ["    PORT", f"      LAYER {metal} ;"]
            lines += [f"        {rect(box)}" for box in pin.rectangles]
            lines += ["    END", f"  END {pin.name}"]
        if any(boxes for _, boxes in macro.obstructions):
            lines.append("  OBS")
            for layer, boxes in macro.obstructions:
                if boxes:
                    lines.append(f"    LAYER {layer} ;")
                    lines += [f"      {rect(box)}" for box in boxes]
            lines.append("  END")
        lines.append(f"END {macro.name}")

    lines += ["", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixrowdecks.lef",
                                     description="Write the LEF abstract of row cells from their GDS.")
    parser.add_argument("--rules", required=True, help="rule table (JSON)")
    parser.add_argument("--spice", required=True, help="folder of CELL.spice views")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("gds", nargs="+", help="cell layouts, one CELL.gds each")
    args = parser.parse_args(argv)

    try:
        rules = load_rules(args.rules)
        names = [Path(gds).stem for gds in args.gds]
        for name in names:
            if names.count(name) > 1:
                raise LefError(f"cell {name} given more than once")
        macros = [read_macro(Path(gds), rules, Path(args.spice)) for gds in args.gds]
        text = write_lef(sorted(macros, key=lambda macro: macro.name), rules)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
