import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

METALS = {
    "metal1": METAL1,
    "metal2": METAL2,
    "metal3": METAL3,
    "metal4": METAL4,
    "metal5": METAL5,
    "topmetal2": TOPMETAL2,
}

# RULES
LATCHUP_DISTANCE = 20.0  # LU.b, um
CIRCLE_POINTS = 256  # multiple of 8, so axis and diagonal distances are exact

# rule, metal, width above, parallel run above, space (um)
WIDE_SPACE_RULES = [
    ("M1.e", "metal1", 0.3, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.6),
    ("M2.e", "metal2", 0.39, 1.0, 0.24),
    ("M2.f", "metal2", 10.0, 10.0, 0.6),
    ("M3.e", "metal3", 0.39, 1.0, 0.24),
    ("M3.f", "metal3", 10.0, 10.0, 0.6),
    ("M4.e", "metal4", 0.39, 1.0, 0.24),
    ("M4.f", "metal4", 10.0, 10.0, 0.6),
    ("M5.e", "metal5", 0.39, 1.0, 0.24),
    ("M5.f", "metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]
MARKERS_SHOWN = 5


class CheckError(Exception):
    pass


# INPUT

def load(path, cell_name=None):
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CheckError(f"{path}: expected one top cell, found {names}; pick one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def where(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


# LU.B LATCH-UP

def disk(radius):
    # Vertices sit on the circle, so the grown area never reaches past the true distance.
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, distance):
    if distance == 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(distance))


def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise CheckError("LU.b: no Activ in the cell")

    # Same derivation as the kit deck, which builds PWell from the cell extent.
    extent = db.Region(cell.bbox())
    digisub = shapes(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_gap
    psd = shapes(layout, cell, PSD)
    nplus = ((activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd & pwell).merged().interacting(shapes(layout, cell, CONT))

    if nplus.is_empty():
        raise CheckError("LU.b: no N+ Activ outside NWell")
    if ties.is_empty():
        raise CheckError("LU.b: N+ Activ outside NWell but no contacted substrate tie")

    # Bisect worst distance
    limit = round(LATCHUP_DISTANCE / layout.dbu)
    far = beyond(nplus, ties, limit)
    if far.is_empty():
        low, high = 0, limit
    else:
        low, high = limit, 2 * limit
        while not beyond(nplus, ties, high).is_empty():
            low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    failing = nplus.interacting(far)
    messages = [f"LU.b: N+ area at {where(layout, polygon.bbox())} reaches beyond "
                f"{LATCHUP_DISTANCE:g} um from a substrate tie" for polygon in list(failing.each())[:MARKERS_SHOWN]]
    figures = [
        ("lub_nplus_areas", str(nplus.count())),
        ("lub_ties", str(ties.count())),
        ("lub_worst_um", f"{high * layout.dbu:.3f}"),
        ("lub_violations", str(failing.count())),
    ]
    return figures, messages


# WIDE-METAL SPACING

def wide_space(layout, cell):
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if metals["metal1"].is_empty():
        raise CheckError("wide-metal spacing: no Metal1 in the cell")
    inductor = shapes(layout, cell, IND)

    markers = {name: db.Region() for name in METALS}
    messages = []
    for rule, name, width, run, space in WIDE_SPACE_RULES:
        metal = metals[name]
        if metal.is_empty():
            continue

        # The kit deck leaves inductor TopMetal2 out of the wide lines.
        source = metal - inductor if rule.startswith("TM2") else metal
        half = round(width / 2 / layout.dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding and zero-distance pairs are off because the wide lines coincide with the
        # metal they came from, which would otherwise hide a notch inside one wide polygon.
        pairs = metal.separation_check(
            wide, round(space / layout.dbu),
            metrics=db.Region.Projection,
            min_projection=round(run / layout.dbu) + 1,
            shielded=False,
            zero_distance_mode=db.Region.NeverIncludeZeroDistance)
        found = pairs.polygons().merged()
        markers[name] += found
        for polygon in list(found.each())[:MARKERS_SHOWN]:
            messages.append(f"{rule}: space below {space:g} um at {where(layout, polygon.bbox())}")

    figures = [(f"{name}_wide_space_violations", region.merged().count()) for name, region in markers.items()]
    total = sum(count for _, count in figures)
    figures = [(figure, str(count)) for figure, count in figures]
    figures.append(("metal_wide_space_violations", str(total)))
    return figures, messages


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a SG13G2 GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        latchup_figures, latchup_messages = latchup(layout, cell)
        metal_figures, metal_messages = wide_space(layout, cell)
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    figures = latchup_figures + metal_figures
    for name, value in figures:
        print(f"{name} = {value}")
    for message in latchup_messages + metal_messages:
        print(message, file=sys.stderr)
    values = dict(figures)
    violations = int(values["lub_violations"]) + int(values["metal_wide_space_violations"])
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
