#!/usr/bin/env python3
# Latch-up and wide-line spacing check

import argparse
import math
import sys

import klayout.db as db

# layer numbers of the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Activ, pSD and NWell define N+ and ties (a lost NWell makes every PMOS a tie), and any contacted cell has Metal1.
REQUIRED = ("Activ", "pSD", "NWell", "Metal1")

LATCHUP_RULE = "LU.b"
LATCHUP_REACH = 20.0
DISC_SIDES = 64

# rule, layer, space, width above, parallel run above (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.60, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.60, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.60, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.60, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class CheckError(Exception):
    pass


def say(text):
    print(f"rules: {text}", flush=True)


def units(value, dbu):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise CheckError(f"{value:g} um is not a whole number of database units ({dbu:g} um)")
    return int(round(count))


def count_of(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def span(box, dbu):
    return f"{where(box.p1, dbu)} to {where(box.p2, dbu)}"


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path} has no cell {name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), name the one to check")
    return layout, tops[0]


def read_layers(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
        say(f"{name} {number}/{datatype}, {count_of(region.count(), 'merged shape')}")
    return regions


def disc(radius):
    # Inscribe the polygon in the circle, so the reach is never longer than the radius and at
    # most 0.12 % shorter. Truncating toward zero keeps every vertex inside the circle.
    points = []
    for step in range(DISC_SIDES):
        angle = 2 * math.pi * step / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disc(radius))


def farthest(nplus, ties):
    # bisect the radius down to one database unit
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = int(1.01 * math.hypot(box.width(), box.height())) + 1
    if not beyond(nplus, ties, high).is_empty():
        raise CheckError("the grown ties do not cover the N+ areas at the cell diagonal")
    for _ in range(math.ceil(math.log2(high))):
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(regions, dbu):
    outside = regions["NWell"] + regions["PWell.block"]
    psd = regions["pSD"]

    # derive N+ areas and ties in the substrate
    nplus = (regions["Activ"] - psd - regions["nSD.block"] - outside).merged()
    ties = ((regions["Activ"] & psd) - outside).merged()
    say(f"{LATCHUP_RULE}: {count_of(nplus.count(), 'N+ area')} and {count_of(ties.count(), 'tie')} outside NWell")
    if nplus.is_empty():
        return "clean", 0, "no N+ area outside NWell"

    if ties.is_empty():
        for polygon in nplus.each():
            print(f"{LATCHUP_RULE}: N+ area without any tie, {span(polygon.bbox(), dbu)}", flush=True)
        return "violated", nplus.count(), "no tie in the cell"

    # grow the ties by a round reach
    uncovered = beyond(nplus, ties, units(LATCHUP_REACH, dbu)).merged()
    for polygon in uncovered.each():
        area = polygon.area() * dbu * dbu
        print(
            f"{LATCHUP_RULE}: N+ beyond {LATCHUP_REACH:g} um of a tie, {span(polygon.bbox(), dbu)}, {area:.4f} um2",
            flush=True,
        )
    distance = farthest(nplus, ties) * dbu
    note = f"farthest N+ point {distance:.3f} um from a tie"
    if uncovered.is_empty():
        return "clean", 0, note
    return "violated", uncovered.count(), note


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def run_length(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    ux, uy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length
    ends = sorted((point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy for point in (second.p1, second.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def spacing(rule, metal, wide_source, space, width, run, dbu):
    half = units(width / 2, dbu)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return "clean", 0, f"no line wider than {width:g} um"

    # Keep shielding off, since the wide part lies inside its own metal and KLayout would then
    # hide the pair between two wide lines. A pair seen through a third line is only conservative.
    pairs = metal.separation_check(
        wide,
        units(space, dbu),
        metrics=db.Region.Projection,
        min_projection=units(run, dbu) + 1,
        shielded=False,
    )

    # count each pair once, as both lines find it
    unique = {}
    for pair in pairs.each():
        unique.setdefault(frozenset([edge_key(pair.first), edge_key(pair.second)]), pair)
    for pair in sorted(unique.values(), key=lambda pair: (pair.distance(), pair.bbox().center().x)):
        print(
            f"{rule}: space {pair.distance() * dbu:.3f} um over a run of {run_length(pair) * dbu:.3f} um"
            f" at {where(pair.bbox().center(), dbu)}",
            flush=True,
        )
    if not unique:
        return "clean", 0, f"{count_of(wide.count(), 'line')} wider than {width:g} um"
    worst = min(pair.distance() for pair in unique.values()) * dbu
    return "violated", len(unique), f"worst space {worst:.3f} um"


def measure(regions, dbu):
    results = [(LATCHUP_RULE, *latchup(regions, dbu))]
    for rule, layer, space, width, run in SPACING_RULES:
        say(f"{rule}: {space:g} um beside {layer} wider than {width:g} um over a run above {run:g} um")
        metal = regions[layer]
        if metal.is_empty():
            results.append((rule, "absent", 0, f"no {layer}"))
            continue
        wide_source = metal - regions["IND"] if layer == "TopMetal2" else metal
        results.append((rule, *spacing(rule, metal, wide_source, space, width, run, dbu)))
    return results


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of SG13G2.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to check, the only top cell by default")
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        dbu = layout.dbu
        say(f"{arguments.gds}, cell {cell.name}, dbu {dbu:g} um")
        regions = read_layers(layout, cell)

        missing = [name for name in REQUIRED if regions[name].is_empty()]
        if missing:
            for name in missing:
                number, datatype = LAYERS[name]
                say(f"error: required layer {name} {number}/{datatype} is absent")
            raise CheckError("a required layer is absent")

        results = measure(regions, dbu)
    except (CheckError, RuntimeError) as error:
        say(f"error: {error}")
        say("FAIL, the rules could not be measured")
        return 2

    # print the summary
    say("summary")
    width = max(len(rule) for rule, *_ in results)
    for rule, status, count, note in results:
        print(f"{rule:<{width}}  {status:<8}  {count:>4}  {note}", flush=True)

    violated = [rule for rule, status, *_ in results if status == "violated"]
    if violated:
        say(f"FAIL, {count_of(len(violated), 'rule')} violated ({', '.join(violated)})")
        return 1
    say("PASS, no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
