#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_rules.py  latch-up distance and wide-metal spacing of a GDS
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE scripts/layout_rules.py GDS [TOP] [--check lub|metal]
#        $PYTHON_EXE scripts/layout_rules.py --sample NAME [--check lub|metal]

import argparse
import math
import os
import sys
import tempfile

import klayout.db as db

# ---------------------------------------------------------------------------
# IHP SG13G2 layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "pSD":         (14, 0),
    "nSD.block":   (7, 21),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
    "IND":         (27, 0),
}

# ---------------------------------------------------------------------------
# Rules (um)
# ---------------------------------------------------------------------------
LATCHUP_DISTANCE = 20.0

# layer, line wider than, parallel run above, space
WIDE_SPACING = [
    ("Metal1",    0.30,  1.0,  0.22),
    ("Metal1",    10.0,  10.0, 0.60),
    ("Metal2",    0.39,  1.0,  0.24),
    ("Metal2",    10.0,  10.0, 0.60),
    ("Metal3",    0.39,  1.0,  0.24),
    ("Metal3",    10.0,  10.0, 0.60),
    ("Metal4",    0.39,  1.0,  0.24),
    ("Metal4",    10.0,  10.0, 0.60),
    ("Metal5",    0.39,  1.0,  0.24),
    ("Metal5",    10.0,  10.0, 0.60),
    ("TopMetal2", 5.0,   50.0, 5.0),
]

# Spaces up to this much above the rule are measured for the worst margin
SEARCH_MARGIN = 2.0

# Inscribed polygon of the tie reach, under 0.4 nm short of a 20 um circle
CIRCLE_POINTS = 512

# ---------------------------------------------------------------------------
# Test geometry: layer, x1, y1, x2, y2 (um)
# ---------------------------------------------------------------------------
TIE = [("Activ", 0, 0, 1, 1), ("pSD", 0, 0, 1, 1)]

SAMPLES = {
    "lub_inside":        TIE + [("Activ", 10, 0, 20.9, 1)],
    "lub_outside":       TIE + [("Activ", 10, 0, 21.1, 1)],
    "lub_corner_inside": TIE + [("Activ", 5, 5, 15.071, 15.071)],
    "lub_corner_outside": TIE + [("Activ", 5, 5, 15.213, 15.213)],
    "lub_nwell":         TIE + [("Activ", 10, 0, 20.9, 1),
                                ("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)],
    "lub_pwell_block":   TIE + [("Activ", 40, 0, 41, 1), ("PWell.block", 39, -1, 42, 2)],
    "lub_tie_in_nwell":  [("Activ", 0, 0, 1, 1), ("pSD", 0, 0, 1, 1), ("NWell", -1, -1, 2, 2),
                          ("Activ", 5, 0, 6, 1)],
    "lub_nsd_block":     TIE + [("Activ", 10, 0, 21.1, 1), ("nSD.block", 9, -1, 22, 2)],
    "metal1_space_0219": [("Metal1", 0, 0, 0.31, 5), ("Metal1", 0.529, 0, 0.689, 1.1)],
    "metal1_space_0221": [("Metal1", 0, 0, 0.31, 5), ("Metal1", 0.531, 0, 0.691, 1.1)],
    "metal1_narrow":     [("Metal1", 0, 0, 0.30, 5), ("Metal1", 0.50, 0, 0.66, 1.1)],
    "metal2_space_0239": [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.739, 0, 0.939, 1.1)],
    "metal2_space_0241": [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.741, 0, 0.941, 1.1)],
    "metal2_short_run":  [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.73, 0, 0.93, 0.9)],
    "metal3_space_059":  [("Metal3", 0, 0, 10.5, 12), ("Metal3", 11.09, 0, 11.39, 11)],
    "metal3_space_061":  [("Metal3", 0, 0, 10.5, 12), ("Metal3", 11.11, 0, 11.41, 11)],
    "topmetal2_space_499": [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10.99, 0, 13.99, 55)],
    "topmetal2_space_501": [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 11.01, 0, 14.01, 55)],
    "topmetal2_inductor": [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10.99, 0, 13.99, 55),
                           ("IND", -1, -1, 15, 61)],
}


class RuleError(Exception):
    pass


def write_sample(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sample")
    for layer, x1, y1, x2, y2 in SAMPLES[name]:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


# ---------------------------------------------------------------------------
# Layout access
# ---------------------------------------------------------------------------
def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}")

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise RuleError(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise RuleError(f"{len(tops)} top cells in {path}, name one: {' '.join(tops)}")
    return layout, layout.top_cell()


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def dbu(layout, microns):
    return int(round(microns / layout.dbu))


# ---------------------------------------------------------------------------
# LU.b  N+ outside a well to the nearest substrate tie
# ---------------------------------------------------------------------------
def reach(ties, distance):
    circle = db.Polygon([db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle)


def latchup(layout, top):
    activ = region(layout, top, "Activ")
    if activ.is_empty():
        raise RuleError("no Activ (1/0) under {}, LU.b cannot run".format(top.name))

    # Derived areas
    psd = region(layout, top, "pSD")
    wells = region(layout, top, "NWell") + region(layout, top, "PWell.block")
    nplus = activ - psd - region(layout, top, "nSD.block")
    areas = (nplus - wells).merged()
    ties = ((activ & psd) - wells).merged()

    result = {"lub_nplus_areas": areas.count(), "lub_ties": ties.count()}
    if areas.is_empty():
        result.update(lub_violations=0, lub_worst_um="none")
        return result
    if ties.is_empty():
        result.update(lub_violations=areas.count(), lub_worst_um="inf")
        return result

    # Areas with any part beyond the limit
    limit = dbu(layout, LATCHUP_DISTANCE)
    beyond = areas - reach(ties, limit)
    result["lub_violations"] = areas.interacting(beyond).count()

    # Farthest point by bisection on the reach
    box = areas.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (areas - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    result["lub_worst_um"] = f"{high * layout.dbu:.3f}"
    return result


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
def wide_spacing(layout, top):
    metals = {name: region(layout, top, name) for name in dict.fromkeys(rule[0] for rule in WIDE_SPACING)}
    if all(shapes.is_empty() for shapes in metals.values()):
        raise RuleError(f"no Metal1 to Metal5 or TopMetal2 under {top.name}, wide spacing cannot run")
    inductor = region(layout, top, "IND")

    markers = {name: db.Region() for name in metals}
    wide_lines = db.Region()
    worst = None
    for name, width, run, space in WIDE_SPACING:
        metal = metals[name]
        if metal.is_empty():
            continue

        # Line sides of the part wider than the rule
        half = dbu(layout, width / 2)
        source = metal
        if name == "TopMetal2":
            # The rule exempts TopMetal2 under IND, which is taken out before the
            # wide part is found.
            source = metal - inductor
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_lines += wide
        sides = wide.edges() & metal.edges()

        # Facing edges with their parallel run
        required = dbu(layout, space)
        search = required + dbu(layout, SEARCH_MARGIN)
        least_run = dbu(layout, run)
        pairs = sides.separation_check(metal.edges(), search, False,
                                       db.Metrics.Projection, None, None, None)
        for pair in pairs.each():
            if min(pair.first.length(), pair.second.length()) <= least_run:
                continue
            distance = pair.distance()
            if distance < required:
                markers[name].insert(pair.polygon(0))
            margin = distance - required
            if worst is None or margin < worst[0]:
                worst = (margin, distance, required, name)

    result = {
        "metal_wide_lines": wide_lines.merged().count(),
        "metal_space_violations": sum(marker.merged().count() for marker in markers.values()),
    }
    if worst is None:
        result.update(metal_space_worst_um="none", metal_space_worst_limit_um="none",
                      metal_space_worst_layer="none")
    else:
        result.update(metal_space_worst_um=f"{worst[1] * layout.dbu:.3f}",
                      metal_space_worst_limit_um=f"{worst[2] * layout.dbu:.3f}",
                      metal_space_worst_layer=worst[3])
    return result


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def measure(path, top_name, checks):
    layout, top = load(path, top_name)
    results = {}
    if "lub" in checks:
        results.update(latchup(layout, top))
    if "metal" in checks:
        results.update(wide_spacing(layout, top))
    return results


def main():
    parser = argparse.ArgumentParser(prog="layout_rules.py", allow_abbrev=False)
    parser.add_argument("gds", nargs="?")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--check", choices=["lub", "metal"])
    parser.add_argument("--sample", choices=sorted(SAMPLES), metavar="NAME")
    options = parser.parse_args()
    if (options.gds is None) == (options.sample is None):
        parser.error("give either a GDS file or --sample")
    checks = [options.check] if options.check else ["lub", "metal"]

    try:
        if options.sample:
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, options.sample + ".gds")
                write_sample(options.sample, path)
                results = measure(path, options.top, checks)
        else:
            results = measure(options.gds, options.top, checks)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    width = max(len(name) for name in results)
    for name, value in results.items():
        print(f"{name:<{width}} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
