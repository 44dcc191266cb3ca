"""Top level and fixture netlists"""

import re

from nakedflash import ngspice, search

import make_top


def test_straps_give_the_ideal_thresholds():
    for n in range(make_top.SLICES):
        side_a, side_b = make_top.straps(n)
        assert len(side_a) == len(side_b) == make_top.UNITS
        # each side's conductance with the input at Vth(n) must balance, in units of one unit's slope
        vrefp, vrefn = 0.925, 0.575
        gate = {"vrefp": vrefp, "vrefn": vrefn}
        threshold = search.ideal_threshold(n)
        left = make_top.UNITS * (0.75 + threshold / 2) + sum(gate[g] for g in side_a)
        right = make_top.UNITS * (0.75 - threshold / 2) + sum(gate[g] for g in side_b)
        assert abs(left - right) < 1e-9, n


def test_slice_zero_favours_side_a():
    side_a, _ = make_top.straps(0)
    assert side_a.count("vrefp") == make_top.UNITS


def test_generated_files_are_committed(tmp_path):
    make_top.main_into(tmp_path)
    for name, folder in (("nakedflash.spice", "cells"), ("fixture.spice", "benches")):
        assert (tmp_path / name).read_text() == (ngspice.ROOT / folder / name).read_text(), name


def test_every_slice_gets_its_own_trim_pins():
    text = (ngspice.ROOT / "cells" / "nakedflash.spice").read_text().replace("\n+", " ")
    for n in range(make_top.SLICES):
        line = re.search(rf"^xs{n:02d} .*$", text, re.MULTILINE).group(0).split()
        trims = line[1 + 4 + 2 * make_top.UNITS:][:make_top.BITS]
        assert trims == [f"trim_{n:02d}_{bit}" for bit in range(make_top.BITS)]
