"""Latch-up and wide-line spacing checks."""

import argparse
import math
import pathlib
import sys

import klayout.db as db

# Layers as the kit's DRC deck reads them (rule_decks/layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "M1": (8, 0),
    "M2": (10, 0),
    "M3": (30, 0),
    "M4": (50, 0),
    "M5": (67, 0),
    "TM2": (134, 0),
}

LU_B_UM = 20.0

# Wide-line spacing (rule, space, wider than, parallel run above) from sg13g2_tech_default.json
WIDE_RULES = {
    "M1": [("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0)],
    "TM2": [("TM2.bR", 5.0, 5.0, 50.0)],
}
for number in range(2, 6):
    WIDE_RULES[f"M{number}"] = [
        (f"M{number}.e", 0.24, 0.39, 1.0),
        (f"M{number}.f", 0.6, 10.0, 10.0),
    ]

GROUPS = ["LU.b", "M1", "M2", "M3", "M4", "M5", "TM2"]

# Spaces up to this multiple of the limit are searched to report the closest one
SEARCH_FACTOR = 3.0

# Vertices of the disk that grows the taps (its radius error at 20 um is 1.5 nm)
DISK_POINTS = 256


class LayoutError(Exception):
    pass


def load(path, top=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None

    if top is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: need exactly one top cell or a name, found {names}")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disk(radius):
    points = [
        db.Point(
            round(radius * math.cos(2 * math.pi * step / DISK_POINTS)),
            round(radius * math.sin(2 * math.pi * step / DISK_POINTS)),
        )
        for step in range(DISK_POINTS)
    ]
    return db.Polygon(points)


def grown(taps, radius):
    if radius <= 0:
        return taps.dup()
    return taps.minkowski_sum(disk(radius)).merged()


def latchup(layout, cell):
    """N+ active outside NWell to the nearest substrate tie (LU.b)."""
    dbu = layout.dbu

    # Derive regions as the deck does
    # pwell  = extent - PWell:block(46/21) - NWell(31/0) - DigiSub(60/0) edge
    # nactiv = Activ(1/0) - (pSD(14/0) + nSD:block(7/21))
    # nact_fet = nactiv & pwell, ptap = Activ & pSD & pwell
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)
    extent = db.Region(cell.bbox())
    pwell = (
        extent
        - region(layout, cell, PWELL_BLOCK)
        - region(layout, cell, NWELL)
        - (digisub - digisub.sized(-round(0.001 / dbu)))
    )
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    nact_fet = nactiv & pwell
    ptap = activ & psd & pwell

    if nact_fet.is_empty():
        raise LayoutError("LU.b: no N+ active outside NWell")
    if ptap.is_empty():
        return {"violations": nact_fet.count(), "worst_um": math.inf}

    # Count N+ areas with any part beyond the limit
    # The deck passes an area that merely touches the grown taps. Here every part must lie inside them.
    limit = round(LU_B_UM / dbu)
    outside = nact_fet - grown(ptap, limit)
    violations = nact_fet.interacting(outside).count()

    # Find the smallest radius that covers every N+ area
    low, high = -1, limit
    while not (nact_fet - grown(ptap, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (nact_fet - grown(ptap, middle)).is_empty():
            high = middle
        else:
            low = middle
    return {"violations": violations, "worst_um": high * dbu}


def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def wide_space(metal, space_um, width_um, run_um, dbu, exclude=None):
    """Space beside lines wider than width_um over a run above run_um."""
    half = round(width_um / 2 / dbu)
    wide = metal - exclude if exclude is not None else metal
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        return {"violations": 0, "worst_um": math.inf}

    # Check narrow parts against wide lines, and wide lines among themselves
    # Checking all metal against its wide lines, as the deck does, misses the space between
    # two wide lines, because the shielded check lets each wide edge hide behind its own copy.
    # The search goes past the limit so that a passing layout still reports its closest space.
    window = round(SEARCH_FACTOR * space_um / dbu)
    options = {
        "min_projection": round(run_um / dbu) + 1,
        "zero_distance_mode": db.ZeroDistanceMode.NeverIncludeZeroDistance,
    }
    narrow = metal - wide
    pairs = narrow.separation_check(wide, window, **options)
    pairs += wide.space_check(window, **options)

    # Count each gap once
    gaps = {}
    for pair in pairs.each():
        key = frozenset([edge_key(pair.first), edge_key(pair.second)])
        gaps[key] = min(gaps.get(key, math.inf), pair.distance())
    limit = round(space_um / dbu)
    violations = sum(1 for distance in gaps.values() if distance < limit)
    worst = min(gaps.values(), default=math.inf)
    return {"violations": violations, "worst_um": worst * dbu}


def spacing(layout, cell, group):
    metal = region(layout, cell, METALS[group])
    if metal.is_empty():
        raise LayoutError(f"{group}: no shapes on layer {METALS[group][0]}/{METALS[group][1]}")

    # Keep inductors out of the wide TopMetal2 lines, as the deck does
    exclude = region(layout, cell, IND) if group == "TM2" else None
    return {
        name: wide_space(metal, space, width, run, layout.dbu, exclude)
        for name, space, width, run in WIDE_RULES[group]
    }


def measure(path, top=None, groups=None):
    """Return {rule: {"violations": n, "worst_um": d}} for the groups asked for."""
    groups = list(groups or GROUPS)
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise LayoutError(f"unknown rule group {', '.join(unknown)}")
    layout, cell = load(path, top)

    figures = {}
    for group in groups:
        if group == "LU.b":
            figures["LU.b"] = latchup(layout, cell)
        else:
            figures.update(spacing(layout, cell, group))
    return figures


def broken(figures):
    return sorted(name for name, figure in figures.items() if figure["violations"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    parser.add_argument(
        "--rules",
        default=",".join(GROUPS),
        help="comma-separated groups from " + ", ".join(GROUPS) + " (default: all)",
    )
    options = parser.parse_args(argv)
    groups = [group.strip() for group in options.rules.split(",") if group.strip()]

    try:
        figures = measure(options.gds, options.top, groups)
    except LayoutError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    for name, figure in figures.items():
        print(f"{name}.violations = {figure['violations']}")
        print(f"{name}.worst_um = {figure['worst_um']:.4f}")
    failed = broken(figures)
    if failed:
        print(f"rules: broken: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
