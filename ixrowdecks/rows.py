"""Abutted rows of library cells in one GDS, odd rows flipped so that neighbouring rows share a rail."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from ixrowdecks import rules

DBU = 0.001
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class RowsError(Exception):
    pass


def load_table(path):
    try:
        return rules.load(path)
    except rules.RuleError as error:
        raise RowsError(str(error))


def parse(text, source="<rows>"):
    rows = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        names = line.split()
        for name in names:
            if not NAME.match(name):
                raise RowsError(f"{source}:{number}: '{name}' is not a cell name")
        rows.append(names)
    if not rows:
        raise RowsError(f"{source}: no rows")
    return rows


def boundary_layer(table):
    number, datatype = table["layers"]["prBoundary.boundary"]
    return db.LayerInfo(number, datatype)


def read_cell(name, gds_dir, boundary):
    path = Path(gds_dir) / f"{name}.gds"
    if not path.is_file():
        raise RowsError(f"unknown cell {name}: no {path}")
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise RowsError(f"{path}: cannot be read ({error})")
    if abs(source.dbu - DBU) > 1e-9:
        raise RowsError(f"{path}: database unit {source.dbu} um, expected {DBU} um")

    cell = source.cell(name)
    if cell is None or name not in [top.name for top in source.top_cells()]:
        raise RowsError(f"{path}: no top cell {name}")

    index = source.find_layer(boundary)
    shapes = [] if index is None else list(cell.begin_shapes_rec(index).each())
    if len(shapes) != 1 or not shapes[0].shape().is_box():
        raise RowsError(f"{path}: {name} has {len(shapes)} prBoundary shapes, expected exactly one box")
    box = shapes[0].shape().box.transformed(shapes[0].trans())
    return source, cell, box


def build(table, rows_path, gds_dir, out_dir):
    rows_path = Path(rows_path)
    try:
        text = rows_path.read_text()
    except OSError as error:
        raise RowsError(f"{rows_path}: {error.strerror}")
    rows = parse(text, str(rows_path))
    height = int(round(table["row"]["height_um"] / DBU))
    boundary = boundary_layer(table)

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(rows_path.stem)

    # library cells, each copied once
    placed = {}
    for name in dict.fromkeys(name for row in rows for name in row):
        source, cell, box = read_cell(name, gds_dir, boundary)
        if box.height() != height:
            raise RowsError(f"{name}: prBoundary is {box.height() * DBU:.3f} um high, rows are "
                            f"{height * DBU:.3f} um")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        placed[name] = (target, box)

    # rows from the bottom, odd ones mirrored about x
    for k, row in enumerate(rows):
        x = 0
        for name in row:
            target, box = placed[name]
            mirror = db.Trans(db.Trans.M0 if k % 2 else db.Trans.R0, 0, 0)
            moved = box.transformed(mirror)
            shift = db.Trans(x - moved.left, k * height - moved.bottom)
            top.insert(db.CellInstArray(target.cell_index(), shift * mirror))
            x += box.width()

    out = Path(out_dir) / f"{rows_path.stem}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixrowdecks.rows")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("--out", required=True)
    parser.add_argument("rows", nargs="+")
    args = parser.parse_args(argv)
    try:
        table = load_table(args.rules)
        for path in args.rows:
            print(build(table, path, args.gds, args.out))
    except (RowsError, OSError, ValueError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
