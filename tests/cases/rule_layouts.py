"""Rule test layouts."""

import argparse
import pathlib

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

DBU = 0.001


def box(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def line_pair(layer, wide, length, narrow, space, run=None):
    """A wide line with a narrow one above it, sharing run um of their length."""
    run = length if run is None else run

    def draw(layout, cell):
        box(layout, cell, layer, 0, 0, length, wide)
        box(layout, cell, layer, length - run, wide + space, 2 * length - run, wide + space + narrow)

    return draw


def tap(layout, cell, left, bottom, size=1.0):
    box(layout, cell, ACTIV, left, bottom, left + size, bottom + size)
    box(layout, cell, PSD, left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)


def nplus(layout, cell, left, bottom, width=2.0, height=1.0):
    box(layout, cell, ACTIV, left, bottom, left + width, bottom + height)


def tap_beside(reach):
    """An N+ area whose far end lies reach um from the tap."""

    def draw(layout, cell):
        nplus(layout, cell, 0, 0)
        tap(layout, cell, reach, 0)

    return draw


def tap_diagonal(reach_x, reach_y):
    """A tap whose corner lies reach_x and reach_y um from the N+ area's far corner."""

    def draw(layout, cell):
        nplus(layout, cell, 0, 0)
        tap(layout, cell, reach_x, reach_y)

    return draw


def long_strip(layout, cell):
    nplus(layout, cell, 0, 0, width=30.0)
    tap(layout, cell, -6, 0)


def far_in_nwell(layout, cell):
    nplus(layout, cell, 0, 0)
    tap(layout, cell, 15, 0)
    nplus(layout, cell, 60, 0)
    box(layout, cell, NWELL, 59, -1, 63, 2)


def nsd_tap(layout, cell):
    nplus(layout, cell, 0, 0)
    box(layout, cell, ACTIV, 5, 0, 6, 1)


def two_wide(layer, width, length, space):
    def draw(layout, cell):
        box(layout, cell, layer, 0, 0, length, width)
        box(layout, cell, layer, 0, width + space, length, 2 * width + space)

    return draw


def empty(layout, cell):
    pass


CASES = {
    # Metal1 beside lines wider than 0.3 um
    "m1_pass": line_pair(METAL1, 0.4, 3.0, 0.16, 0.23),
    "m1_fail": line_pair(METAL1, 0.4, 3.0, 0.16, 0.20),
    "m1_width_at_limit": line_pair(METAL1, 0.3, 3.0, 0.16, 0.20),
    "m1_run_at_limit": line_pair(METAL1, 0.4, 3.0, 0.16, 0.20, run=1.0),
    "m1_both_wide_fail": two_wide(METAL1, 0.4, 3.0, 0.20),
    # Metal2 to Metal5 beside lines wider than 0.39 um
    "m2_pass": line_pair(METAL2, 0.5, 3.0, 0.2, 0.25),
    "m2_fail": line_pair(METAL2, 0.5, 3.0, 0.2, 0.22),
    "m2_width_at_limit": line_pair(METAL2, 0.39, 3.0, 0.2, 0.22),
    "m2_both_wide_fail": two_wide(METAL2, 0.5, 3.0, 0.22),
    "m5_pass": line_pair(METAL5, 0.5, 3.0, 0.2, 0.25),
    "m5_fail": line_pair(METAL5, 0.5, 3.0, 0.2, 0.22),
    # Lines wider than 10 um over a run above 10 um
    "m1_wide_pass": line_pair(METAL1, 12.0, 15.0, 0.5, 0.65),
    "m1_wide_fail": line_pair(METAL1, 12.0, 15.0, 0.5, 0.40),
    "m1_wide_run_at_limit": line_pair(METAL1, 12.0, 15.0, 0.5, 0.40, run=10.0),
    "m4_wide_pass": line_pair(METAL4, 12.0, 15.0, 0.5, 0.65),
    "m4_wide_fail": line_pair(METAL4, 12.0, 15.0, 0.5, 0.40),
    # TopMetal2 beside lines wider than 5 um over a run above 50 um
    "tm2_pass": line_pair(TOPMETAL2, 6.0, 60.0, 2.0, 5.5),
    "tm2_fail": line_pair(TOPMETAL2, 6.0, 60.0, 2.0, 3.0),
    "tm2_run_at_limit": line_pair(TOPMETAL2, 6.0, 60.0, 2.0, 3.0, run=50.0),
    # N+ active to the nearest substrate tie
    "lu_near": tap_beside(17.0),
    "lu_far": tap_beside(25.0),
    "lu_diagonal_near": tap_diagonal(14.0, 13.0),
    "lu_diagonal_far": tap_diagonal(16.0, 16.0),
    "lu_long_strip": long_strip,
    "lu_far_in_nwell": far_in_nwell,
    "lu_nsd_tap": nsd_tap,
    # No shapes at all
    "empty": empty,
}


def draw(folder, names=None):
    """Write each case as folder/NAME.gds with a top cell NAME and return the paths."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name in names or CASES:
        layout = db.Layout()
        layout.dbu = DBU
        cell = layout.create_cell(name)
        CASES[name](layout, cell)
        paths[name] = folder / f"{name}.gds"
        layout.write(str(paths[name]))
    return paths


def main():
    parser = argparse.ArgumentParser(description="Draw the rule test layouts.")
    parser.add_argument("folder")
    options = parser.parse_args()
    for name, path in draw(options.folder).items():
        print(f"drew {name}: {path}")


if __name__ == "__main__":
    main()
