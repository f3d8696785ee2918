"""Largest distance from a diffusion to a tie of its own well in a placed or routed layout (LU.a, LU.b)."""

import argparse
import heapq
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ixrowdecks import rules

LAYERS = ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "NWell.drawing")

# the search stops when the bound is within this many database units of the best point found
TOLERANCE = 0.1


class TapError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    diffusion: str
    tie: str
    distance: float
    where: tuple
    limit: float

    @property
    def failed(self):
        return not self.distance <= self.limit + 1e-9

    def line(self):
        x, y = self.where
        if math.isinf(self.distance):
            return (f"{self.rule}: {self.diffusion} at ({x:.3f}, {y:.3f}) um has no {self.tie} in its well: "
                    "fail")
        verdict = "fail" if self.failed else "pass"
        return (f"{self.rule}: {self.distance:.3f} um from {self.diffusion} at ({x:.3f}, {y:.3f}) um to the "
                f"nearest {self.tie}, limit {self.limit:.3f} um: {verdict}")


def read_layers(table, gds, top_name):
    path = Path(gds)
    if not path.is_file():
        raise TapError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TapError(f"{gds}: cannot be read ({error})")
    if not layout.has_cell(top_name):
        raise TapError(f"{gds}: no cell {top_name}")
    top = layout.cell(top_name)

    regions = {}
    for name in LAYERS:
        number, datatype = rules.layer(table, name)
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            raise TapError(f"{gds}: no {name} ({number}/{datatype}) shapes in {top_name}")
        regions[name] = region.merged()
    return layout.dbu, regions


def boxes(region, what, dbu):
    found = []
    for polygon in region.each_merged():
        for part in polygon.decompose_trapezoids():
            if not part.is_box():
                raise TapError(f"{what} at {part.bbox().to_dtype(dbu)} um is not Manhattan")
            box = part.bbox()
            found.append((box.left, box.bottom, box.right, box.top))
    return found


def distance(x, y, tie):
    left, bottom, right, top = tie
    dx = max(left - x, 0, x - right)
    dy = max(bottom - y, 0, y - top)
    return math.hypot(dx, dy)


def corners(box):
    left, bottom, right, top = box
    return ((left, bottom), (left, top), (right, bottom), (right, top))


def farthest(diffusion, ties):
    """largest distance from a point of the diffusion boxes to the nearest tie box, and that point"""
    def nearest(point):
        return min(distance(point[0], point[1], tie) for tie in ties)

    # no point of a box lies farther from a tie than the farthest corner, since the distance is convex
    def bound(box):
        return min(max(distance(x, y, tie) for x, y in corners(box)) for tie in ties)

    best, where = -1.0, None
    queue = []

    def visit(box):
        nonlocal best, where
        left, bottom, right, top = box
        for point in corners(box) + (((left + right) / 2, (bottom + top) / 2),):
            value = nearest(point)
            if value > best:
                best, where = value, point
        upper = bound(box)
        if upper > best + TOLERANCE:
            heapq.heappush(queue, (-upper, box))

    for box in diffusion:
        visit(box)
    while queue:
        upper, box = heapq.heappop(queue)
        if -upper <= best + TOLERANCE:
            break
        left, bottom, right, top = box
        if max(right - left, top - bottom) <= TOLERANCE / 2:
            continue
        if right - left >= top - bottom:
            middle = (left + right) / 2
            visit((left, bottom, middle, top))
            visit((middle, bottom, right, top))
        else:
            middle = (bottom + top) / 2
            visit((left, bottom, right, middle))
            visit((left, middle, right, top))
    return best, where


def measure(table, gds, top_name):
    dbu, layers = read_layers(table, gds, top_name)
    activ, poly = layers["Activ.drawing"], layers["GatPoly.drawing"]
    psd, nwell = layers["pSD.drawing"], layers["NWell.drawing"]
    limit = table["taps"]["max_distance_um"]

    # a transistor's diffusion is crossed by a gate and is never a tie
    loose = activ.not_overlapping(poly)
    pdiff = activ & psd & nwell
    ndiff = activ - psd - nwell
    ntie = (loose & nwell) - psd
    ptie = (loose & psd) - nwell
    if pdiff.is_empty() and ndiff.is_empty():
        raise TapError(f"{gds}: no diffusion in {top_name}")
    if ntie.is_empty() and ptie.is_empty():
        raise TapError(f"{gds}: no tie in {top_name}")
    if pdiff.is_empty():
        raise TapError(f"{gds}: no p diffusion in NWell in {top_name}, so LU.a has nothing to measure")
    if ndiff.is_empty():
        raise TapError(f"{gds}: no n diffusion outside NWell in {top_name}, so LU.b has nothing to measure")

    # each NWell is its own well, and every PWell is the one substrate
    groups = {"LU.a": [], "LU.b": [(boxes(ndiff, "n diffusion", dbu), boxes(ptie, "p-tie", dbu))]}
    for well in nwell.each_merged():
        inside = db.Region(well)
        diffusion = boxes(pdiff & inside, "p diffusion", dbu)
        if diffusion:
            groups["LU.a"].append((diffusion, boxes(ntie & inside, "n-tie", dbu)))

    findings = []
    names = {"LU.a": ("p diffusion", "n-tie"), "LU.b": ("n diffusion", "p-tie")}
    for rule, pairs in groups.items():
        worst, where = -1.0, None
        for diffusion, ties in pairs:
            if not ties:
                worst, where = math.inf, diffusion[0][:2]
                break
            value, point = farthest(diffusion, ties)
            if value > worst:
                worst, where = value, point
        findings.append(Finding(rule, *names[rule], worst * dbu, (where[0] * dbu, where[1] * dbu), limit))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixrowdecks.tapdist")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        table = rules.load(args.rules)
        findings = measure(table, args.gds, args.top)
    except (TapError, rules.RuleError) as error:
        print(f"tapdist: {error}", file=sys.stderr)
        return 1
    for finding in findings:
        print(finding.line())
    return 1 if any(finding.failed for finding in findings) else 0


if __name__ == "__main__":
    sys.exit(main())
