"""Slice layout script tests."""

import pathlib
import re
import subprocess
import sys

import pytest

from layout import rules

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "slice.py"
SCHEMATIC = ROOT / "cells" / "slice.spice"

# Layers the slice draws, and so the rule groups that apply to it
GROUPS = "LU.b,M1,M2,M3"


def draw(out, schematic=SCHEMATIC):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--out", str(out), "--schematic", str(schematic)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("slice") / "slice.gds"
    result = draw(out)
    assert result.returncode == 0
    return out, result.stdout


@pytest.fixture(scope="module")
def slice_gds(drawn):
    return drawn[0]


# Own rules on the drawn slice

def test_rules_pass(slice_gds):
    result = subprocess.run(
        [sys.executable, rules.__file__, str(slice_gds), "slice", "--rules", GROUPS],
        capture_output=True,
        text=True,
        timeout=120,
    )
    print(result.stdout + result.stderr)
    assert result.returncode == 0


def test_substrate_ties_near(slice_gds):
    figures = rules.measure(slice_gds, "slice", ["LU.b"])
    print(figures)
    assert figures["LU.b"]["violations"] == 0
    assert figures["LU.b"]["worst_um"] < rules.LU_B_UM


# Matching

def test_matched_groups_share_centroids(drawn):
    found = re.search(r"(\d+) matched groups, centroids within (\d+) nm", drawn[1])
    assert found
    assert int(found[1]) >= 9
    assert int(found[2]) <= 10


def test_dummies_copy_their_group():
    from layout import slice as plan

    devices, _, _ = plan.read_schematic(SCHEMATIC)
    tokens = ["xen:sd", "|", "dummy:vss", "|", "xna:sd", "|", "xnb:sd", "|", "dummy:vss", "|", "xtie:sd"]
    fingers = plan.fingers_of(devices, tokens)
    dummies = [finger for finger in fingers if not finger.device]
    print([(finger.width, finger.length) for finger in dummies])
    assert len(dummies) == 2
    for dummy in dummies:
        assert (dummy.width, dummy.length) == (devices["xna"].width, devices["xna"].length)
        assert dummy.gate == "vss"


# The schematic's devices and the plan must agree

def edited(tmp_path, change):
    path = tmp_path / "slice.spice"
    path.write_text(change(SCHEMATIC.read_text()))
    return path


def test_new_device_stops(tmp_path):
    schematic = edited(tmp_path, lambda text: text.replace(
        ".ends slice\n", "xspare outa rst outb vss sg13_lv_nmos w=1u l=0.13u\n.ends slice\n"))
    result = draw(tmp_path / "slice.gds", schematic)
    assert result.returncode != 0
    assert "xspare" in result.stderr
    assert not (tmp_path / "slice.gds").exists()


def test_missing_device_stops(tmp_path):
    schematic = edited(tmp_path, lambda text: re.sub(r"(?m)^xen .*\n", "", text))
    result = draw(tmp_path / "slice.gds", schematic)
    assert result.returncode != 0
    assert "xen" in result.stderr


def test_unsplittable_size_stops(tmp_path):
    schematic = edited(tmp_path, lambda text: re.sub(r"(?m)^(xna .* )w=\S+", r"\1w=10.01u", text))
    result = draw(tmp_path / "slice.gds", schematic)
    assert result.returncode != 0
    assert "xna" in result.stderr
