#!/usr/bin/env python3
"""Measures latch-up rule LU.b and the wide-metal spaces of ihp-sg13g2 on a GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

EXIT_PASS = 0
EXIT_VIOLATION = 1
EXIT_ERROR = 2

# GDS layers are looked up by name in the kit's KLayout layer properties,
# libs.tech/klayout/tech/sg13g2.lyp, the same numbers as sg13g2.map.
LAYER_FILE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

# LU.B
# N+ area outside a well: Activ not under pSD or nSD.block, and neither in
# NWell nor under PWell.block (the deck's nact_fet). Substrate tie: Activ
# under pSD, neither in NWell nor under PWell.block (the deck's ptap). The
# gate area of an nFET counts as N+ as it does in the deck.
LATCHUP_DISTANCE = 20.0

# WIDE-METAL SPACES
# rule, layer, width exceeded, run exceeded, space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    rule
    for number in (2, 3, 4, 5)
    for rule in (
        ("Mn.e", "Metal%d" % number, 0.39, 1.0, 0.24),
        ("Mn.f", "Metal%d" % number, 10.0, 10.0, 0.6),
    )
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


def kit_layers(pdk_root):
    path = os.path.join(pdk_root, LAYER_FILE)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError("cannot read the kit's layer properties %s: %s" % (path, error))
    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            sources[name] = source.split("@")[0]
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise CheckError("layer %s is not in %s" % (name, path))
        try:
            layer, datatype = (int(part) for part in sources[name].split("/"))
        except ValueError:
            raise CheckError("layer %s in %s has source '%s', not layer/datatype" % (name, path, sources[name]))
        layers[key] = (layer, datatype)
    return layers


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise CheckError("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("%s: not a readable layout: %s" % (path, str(error).splitlines()[0]))
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError("%s: no cell %s" % (path, top_name))
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError("%s: %d top cells (%s), give one with --top" % (
            path, len(tops), " ".join(cell.name for cell in tops) or "none"))
    return layout, tops[0]


def layer_region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return value * layout.dbu


def point_text(layout, x, y):
    return "(%.3f, %.3f)" % (um(layout, x), um(layout, y))


# LU.B MEASUREMENT
# A disk of radius r whose vertices are on the circle, with enough of them
# that its edges stay within half a database unit of the circle. Vertices
# on the axes and diagonals make those reaches exact.
def disk(radius):
    if radius < 1:
        return db.Polygon(db.Box(0, 0, 0, 0))
    step = math.acos(max(-1.0, 1.0 - 0.5 / radius))
    count = max(8, int(math.ceil(2 * math.pi / step)))
    count = (count + 7) // 8 * 8
    points = [
        db.Point(int(round(radius * math.cos(2 * math.pi * k / count))),
                 int(round(radius * math.sin(2 * math.pi * k / count))))
        for k in range(count)
    ]
    return db.Polygon(points)


def reach(ties, radius):
    grown = ties.minkowski_sum(disk(radius))
    grown.merge()
    return grown


def covered(area, ties, radius):
    return (area - reach(ties, radius)).is_empty()


# The distance from the farthest point of an N+ area to its nearest tie,
# found by bisection to one database unit; returns the distance and a point
# near the farthest place.
def farthest(area, ties, limit, low=None):
    low = limit if low is None else low
    high = limit if low < limit else limit * 2
    box = area.bbox()
    ceiling = 2 * (box.width() + box.height()) + 4 * limit + ties.bbox().width() + ties.bbox().height()
    while not covered(area, ties, high):
        low = high
        high *= 2
        if high > ceiling:
            raise CheckError("LU.b: bisection did not close on the N+ area at %s" % box)
    while high - low > 1:
        middle = (low + high) // 2
        if covered(area, ties, middle):
            high = middle
        else:
            low = middle
    rest = area - reach(ties, low)
    centre = rest.bbox().center() if not rest.is_empty() else box.center()
    return high, centre


def check_latchup(layout, regions):
    limit = int(round(LATCHUP_DISTANCE / layout.dbu))
    outside = regions["NWell"] + regions["PWell.block"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - outside
    ties = (regions["Activ"] & regions["pSD"]) - outside
    nplus.merge()
    ties.merge()

    if nplus.is_empty():
        return {"rule": "LU.b", "limit": LATCHUP_DISTANCE, "judged": "no N+ area outside a well", "violations": []}

    violations = []
    if ties.is_empty():
        for polygon in nplus.each():
            violations.append({"value": math.inf, "place": polygon.bbox().center(),
                               "text": "N+ area has no substrate tie in the layout"})
    else:
        beyond = nplus - reach(ties, limit)
        for polygon in nplus.each():
            area = db.Region(polygon)
            if (area & beyond).is_empty():
                continue
            distance, place = farthest(area, ties, limit)
            violations.append({"value": um(layout, distance), "place": place,
                               "text": "N+ lies %.3f um from the nearest tie" % um(layout, distance)})
    violations.sort(key=lambda item: -item["value"])
    judged = "%d N+ areas, %d ties" % (nplus.count(), ties.count())
    if not violations:
        distance, _ = farthest(nplus, ties, limit, low=0)
        judged = "farthest N+ %.3f um from a tie, %s" % (um(layout, distance), judged)
    return {"rule": "LU.b", "limit": LATCHUP_DISTANCE, "judged": judged, "violations": violations}


# WIDE-METAL MEASUREMENT
# Every edge of the wide part of a line (what an opening by half the width
# keeps) is looked at from outside: over each stretch of the edge the
# nearest metal across the gap gives the space. A run is a stretch without
# a break in which that space stays below the limit, and it violates when it
# is longer than the run of the rule.
class BoxIndex:
    def __init__(self, boxes, bucket):
        self.bucket = bucket
        self.cells = {}
        self.boxes = boxes
        for number, box in enumerate(boxes):
            for key in self.keys(box):
                self.cells.setdefault(key, []).append(number)

    def keys(self, box):
        step = self.bucket
        for i in range(box.left // step, box.right // step + 1):
            for j in range(box.bottom // step, box.top // step + 1):
                yield (i, j)

    def near(self, box):
        found = set()
        for key in self.keys(box):
            found.update(self.cells.get(key, ()))
        return [self.boxes[number] for number in sorted(found)]


def metal_boxes(metal):
    boxes = []
    for polygon in metal.each():
        for piece in polygon.decompose_trapezoids():
            boxes.append(piece.bbox())
    return boxes


def edge_runs(edge, index, space, run):
    start, end = edge.p1, edge.p2
    length = edge.length()
    dx = (end.x - start.x) // length
    dy = (end.y - start.y) // length
    nx, ny = -dy, dx

    far_start = db.Point(start.x + nx * space, start.y + ny * space)
    far_end = db.Point(end.x + nx * space, end.y + ny * space)
    window = db.Box(start, end) + db.Box(far_start, far_end)

    # nearest metal over each stretch, in edge coordinates
    spans = []
    for box in index.near(window):
        piece = box & window
        if piece.empty() or piece.width() == 0 or piece.height() == 0:
            continue
        corners = [(x - start.x, y - start.y) for x in (piece.left, piece.right) for y in (piece.bottom, piece.top)]
        along = [cx * dx + cy * dy for cx, cy in corners]
        across = [cx * nx + cy * ny for cx, cy in corners]
        low, high = max(0, min(along)), min(length, max(along))
        if high > low:
            spans.append((low, high, min(across)))
    if not spans:
        return []
    cuts = sorted({0, length} | {span[0] for span in spans} | {span[1] for span in spans})
    stretches = []
    for low, high in zip(cuts, cuts[1:]):
        gaps = [span[2] for span in spans if span[0] <= low and span[1] >= high]
        stretches.append((low, high, min(gaps) if gaps else None))

    # runs below the limit
    found = []
    current = []
    for stretch in stretches + [(length, length, None)]:
        gap = stretch[2]
        if gap is not None and 0 < gap < space:
            current.append(stretch)
            continue
        if current:
            total = sum(high - low for low, high, _ in current)
            if total > run:
                narrowest = min(current, key=lambda item: (item[2], item[0]))
                low, high, gap = narrowest
                middle = (low + high) / 2.0
                place = (start.x + dx * middle + nx * gap / 2.0, start.y + dy * middle + ny * gap / 2.0)
                gap_box = db.Box(
                    db.Point(start.x + dx * low, start.y + dy * low),
                    db.Point(start.x + dx * high + nx * gap, start.y + dy * high + ny * gap))
                found.append({"gap": gap, "run": total, "place": place, "box": gap_box})
            current = []
    return found


def check_wide(layout, regions, rule, layer, width, run, space):
    metal = regions[layer]
    name = "%s %s" % (rule, layer)
    result = {"rule": name, "limit": space, "violations": []}
    if metal.is_empty():
        result["judged"] = "no %s" % layer
        return result
    bent = metal.non_rectilinear()
    if not bent.is_empty():
        centre = bent.bbox().center()
        raise CheckError("%s: %d %s shapes are not rectilinear (first near %s), which this check does not measure" % (
            name, bent.count(), layer, point_text(layout, centre.x, centre.y)))

    half = int(round(width / 2 / layout.dbu))
    if abs(half * 2 * layout.dbu - width) > 1e-9:
        raise CheckError("%s: width %.4f um is not an even number of database units" % (name, width))
    wide = metal.sized(-half).sized(half) & metal
    wide.merge()
    result["judged"] = "%d shapes, %d wide" % (metal.count(), wide.count())
    if wide.is_empty():
        return result

    space_units = int(round(space / layout.dbu))
    run_units = int(round(run / layout.dbu))
    index = BoxIndex(metal_boxes(metal), max(space_units * 4, 2000))
    seen = set()
    for polygon in wide.each():
        for edge in polygon.each_edge():
            for item in edge_runs(edge, index, space_units, run_units):
                key = (item["box"].left, item["box"].bottom, item["box"].right, item["box"].top)
                if key in seen:
                    continue
                seen.add(key)
                result["violations"].append({
                    "value": um(layout, item["gap"]),
                    "place": db.DPoint(*item["place"]),
                    "text": "space %.3f um over a run of %.3f um beside a line wider than %g um" % (
                        um(layout, item["gap"]), um(layout, item["run"]), width),
                })
    result["violations"].sort(key=lambda item: item["value"])
    return result


# REPORT
def report(layout, cell_name, results):
    failed = 0
    for result in results:
        violations = result["violations"]
        if not violations:
            print("%s: PASS, %s (limit %g um)" % (result["rule"], result["judged"], result["limit"]))
            continue
        failed += 1
        worst = violations[0]["value"]
        print("%s: FAIL, worst %s (limit %g um), %d violations, %s" % (
            result["rule"], "no tie" if math.isinf(worst) else "%.3f um" % worst,
            result["limit"], len(violations), result["judged"]))
        for violation in violations:
            place = violation["place"]
            print("  %s at %s: %s" % (result["rule"], point_text(layout, place.x, place.y), violation["text"]))
    verdict = "FAIL" if failed else "PASS"
    print("rules sg13g2: %s %s (%d of %d rules violated)" % (verdict, cell_name, failed, len(results)))
    return EXIT_VIOLATION if failed else EXIT_PASS


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spaces of ihp-sg13g2 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check; default the only top cell")
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"

    try:
        layers = kit_layers(pdk_root)
        layout, cell = read_layout(arguments.gds, arguments.top)
        regions = {key: layer_region(layout, cell, number) for key, number in layers.items()}
        measured = ["Activ"] + sorted({rule[1] for rule in WIDE_RULES})
        if all(regions[key].is_empty() for key in measured):
            raise CheckError("%s: cell %s holds none of the checked layers (%s)" % (
                arguments.gds, cell.name, ", ".join("%s %d/%d" % ((key,) + layers[key]) for key in measured)))
        results = [check_latchup(layout, regions)]
        results += [check_wide(layout, regions, *rule) for rule in WIDE_RULES]
    except CheckError as error:
        print("rules sg13g2: ERROR %s" % error)
        return EXIT_ERROR
    except Exception as error:
        print("rules sg13g2: ERROR %s crashed: %s: %s" % (arguments.gds, type(error).__name__, error))
        return EXIT_ERROR
    return report(layout, cell.name, results)


if __name__ == "__main__":
    sys.exit(main())
