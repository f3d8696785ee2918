import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

from ixrowdecks import rules as rule_table

TILE = Path(__file__).resolve().parent
KIT_FOLDERS = ("drc",)
TECH_LEF = "lef/sg13g2_tech.lef"

# pins are reached on these layers, so their tracks come from the row table
TABLE_LAYERS = ("Metal1", "Metal2", "Metal3")

TIE_HIGH = "TIEHI"
TIE_LOW = "TIELO"
BUFFER = "BUF_X2"
FILLS = ("FILL1", "FILL2")


class PlatformError(Exception):
    pass


def macro_size(lef_text, name):
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", lef_text, re.M | re.S)
    if not match:
        raise PlatformError(f"no MACRO {name} in the cell LEF")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise PlatformError(f"MACRO {name} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def tap_distance(table, tap_width):
    site = table["row"]["site_width_um"]
    limit = table["taps"]["max_distance_um"]
    sites = math.floor((limit - tap_width) / site + 1e-9)
    if sites < 1:
        raise PlatformError(f"TAP of {tap_width} um leaves no room under taps.max_distance_um = {limit}")
    return round(sites * site, 3)


def track_lines(table, tech_text, kit_tracks):
    pins = table["pins"]
    grid = {
        "x_offset": pins["track_x_offset_um"], "x_pitch": pins["track_x_pitch_um"],
        "y_offset": pins["track_y_offset_um"], "y_pitch": pins["track_y_pitch_um"],
    }
    lines = []
    for layer in TABLE_LAYERS:
        if not re.search(rf"^LAYER {layer}\s*$", tech_text, re.M):
            raise PlatformError(f"no LAYER {layer} in the technology LEF")
        lines.append(f"make_tracks {layer} -x_offset {grid['x_offset']} -x_pitch {grid['x_pitch']}"
                     f" -y_offset {grid['y_offset']} -y_pitch {grid['y_pitch']}")
    kept = [line for line in kit_tracks.splitlines()
            if line.startswith("make_tracks ") and line.split()[1] not in TABLE_LAYERS]
    if not kept:
        raise PlatformError("the kit's make_tracks.tcl has no upper layers")
    return "\n".join(lines + kept) + "\n"


def merge_gds(paths, out):
    layout = db.Layout()
    layout.dbu = 0.001
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        if abs(part.dbu - layout.dbu) > 1e-12:
            raise PlatformError(f"{path}: database unit {part.dbu} um, expected {layout.dbu} um")
        for cell in part.top_cells():
            if layout.has_cell(cell.name):
                raise PlatformError(f"{path}: cell {cell.name} is in more than one GDS")
            target = layout.create_cell(cell.name)
            target.copy_tree(cell)
    layout.write(str(out))


def config_lines(table, tap_width, distance, typical, slow, gds):
    return f"""
# ixrow33 rows
export SC_LEF = $(PLATFORM_DIR)/lef/ixrow33.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/{typical}
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/{slow}
export FAST_LIB_FILES =
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = typ slow
export GDS_FILES = $(PLATFORM_DIR)/gds/{gds}
export GDS_ALLOW_EMPTY =
export CDL_FILE =
export LATCH_MAP_FILE =
export CLKGATE_MAP_FILE =
export DONT_USE_CELLS =

export PLACE_SITE = {table['row']['site_name']}
export TIEHI_CELL_AND_PORT = {TIE_HIGH} Y
export TIELO_CELL_AND_PORT = {TIE_LOW} Y
export MIN_BUF_CELL_AND_PORTS = {BUFFER} A Y
export ABC_DRIVER_CELL = {BUFFER}
export FILL_CELLS = {' '.join(FILLS)}
export PWR_NETS_VOLTAGES = VDD 3.3

# taps.max_distance_um = {table['taps']['max_distance_um']}, {table['taps']['cell']} {tap_width} um wide
export TAP_CELL_NAME = {table['taps']['cell']}
export TAP_DISTANCE = {distance}
export ROW_RAIL_WIDTH = {table['rails']['width_um']}
"""


def build(args):
    kit = Path(args.kit)
    out = Path(args.out)
    table = rule_table.load(args.rules)
    if table["taps"]["policy"] != "tapless":
        raise PlatformError("the tile flow places taps itself, so it needs a tapless row table")

    lef_text = Path(args.lef).read_text()
    site = re.search(rf"^SITE {re.escape(table['row']['site_name'])}\s*$", lef_text, re.M)
    if not site:
        raise PlatformError(f"the cell LEF has no SITE {table['row']['site_name']}")
    tap_width, _ = macro_size(lef_text, table["taps"]["cell"])
    for name in (TIE_HIGH, TIE_LOW, BUFFER, *FILLS):
        macro_size(lef_text, name)
    distance = tap_distance(table, tap_width)

    # fresh copy of the kit platform without its cells
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    for item in kit.iterdir():
        if item.is_file():
            shutil.copy2(item, out / item.name)
    for folder in KIT_FOLDERS:
        shutil.copytree(kit / folder, out / folder)
    (out / "lef").mkdir()
    (out / "lib").mkdir()
    (out / "gds").mkdir()
    shutil.copy2(kit / TECH_LEF, out / TECH_LEF)

    # ixrow33 views
    shutil.copy2(args.lef, out / "lef" / "ixrow33.lef")
    for lib in (args.typical, args.slow):
        shutil.copy2(lib, out / "lib" / Path(lib).name)
    merge_gds(args.gds, out / "gds" / "ixrow33.gds")

    tech_text = (kit / TECH_LEF).read_text()
    kit_tracks = (kit / "make_tracks.tcl").read_text()
    (out / "make_tracks.tcl").write_text(track_lines(table, tech_text, kit_tracks))
    shutil.copy2(TILE / "pdn.tcl", out / "pdn.tcl")
    shutil.copy2(TILE / "tapcell.tcl", out / "tapcell.tcl")

    config = (kit / "config.mk").read_text()
    config += config_lines(table, tap_width, distance, Path(args.typical).name, Path(args.slow).name,
                           "ixrow33.gds")
    (out / "config.mk").write_text(config)
    print(f"platform: {out} with {len(args.gds)} cells, {table['taps']['cell']} every {distance} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tile.platform",
                                     description="Copy the ihp-sg13g2 flow platform for ixrow33 rows.")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
                                                      "platforms", "ihp-sg13g2"),
                        help="the kit's flow platform (default: $FLOW_HOME/platforms/ihp-sg13g2)")
    parser.add_argument("--rules", required=True, help="row table (JSON)")
    parser.add_argument("--lef", required=True, help="cell LEF with the row site")
    parser.add_argument("--typical", required=True, help="Liberty file of the typical corner")
    parser.add_argument("--slow", required=True, help="Liberty file of the slow corner")
    parser.add_argument("--out", required=True, help="platform folder to write")
    parser.add_argument("gds", nargs="+", help="cell layouts, one CELL.gds each")
    args = parser.parse_args(argv)
    try:
        build(args)
    except (PlatformError, rule_table.RuleError, OSError) as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
