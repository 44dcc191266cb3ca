"""Layout rule script tests."""

import math
import subprocess
import sys

import pytest

from cases import rule_layouts
from layout import rules

SCRIPT = rules.__file__
DISTANCE_TOLERANCE_UM = 0.002
INF = math.inf

# Case, rule group, exit code, {rule: (violations, worst space or distance in um)}
EXPECTED = [
    ("m1_pass", "M1", 0, {"M1.e": (0, 0.23), "M1.f": (0, INF)}),
    ("m1_fail", "M1", 1, {"M1.e": (1, 0.20)}),
    ("m1_width_at_limit", "M1", 0, {"M1.e": (0, INF)}),
    ("m1_run_at_limit", "M1", 0, {"M1.e": (0, INF)}),
    ("m1_both_wide_fail", "M1", 1, {"M1.e": (1, 0.20)}),
    ("m2_pass", "M2", 0, {"M2.e": (0, 0.25)}),
    ("m2_fail", "M2", 1, {"M2.e": (1, 0.22)}),
    ("m2_width_at_limit", "M2", 0, {"M2.e": (0, INF)}),
    ("m2_both_wide_fail", "M2", 1, {"M2.e": (1, 0.22)}),
    ("m5_pass", "M5", 0, {"M5.e": (0, 0.25)}),
    ("m5_fail", "M5", 1, {"M5.e": (1, 0.22)}),
    ("m1_wide_pass", "M1", 0, {"M1.e": (0, 0.65), "M1.f": (0, 0.65)}),
    ("m1_wide_fail", "M1", 1, {"M1.e": (0, 0.40), "M1.f": (1, 0.40)}),
    ("m1_wide_run_at_limit", "M1", 0, {"M1.f": (0, INF)}),
    ("m4_wide_pass", "M4", 0, {"M4.f": (0, 0.65)}),
    ("m4_wide_fail", "M4", 1, {"M4.e": (0, 0.40), "M4.f": (1, 0.40)}),
    ("tm2_pass", "TM2", 0, {"TM2.bR": (0, 5.5)}),
    ("tm2_fail", "TM2", 1, {"TM2.bR": (1, 3.0)}),
    ("tm2_run_at_limit", "TM2", 0, {"TM2.bR": (0, INF)}),
    ("lu_near", "LU.b", 0, {"LU.b": (0, 17.0)}),
    ("lu_far", "LU.b", 1, {"LU.b": (1, 25.0)}),
    ("lu_diagonal_near", "LU.b", 0, {"LU.b": (0, math.hypot(14.0, 13.0))}),
    ("lu_diagonal_far", "LU.b", 1, {"LU.b": (1, math.hypot(16.0, 16.0))}),
    ("lu_long_strip", "LU.b", 1, {"LU.b": (1, 35.0)}),
    ("lu_far_in_nwell", "LU.b", 0, {"LU.b": (0, 15.0)}),
    ("lu_nsd_tap", "LU.b", 1, {"LU.b": (2, INF)}),
]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    paths = rule_layouts.draw(folder)
    print(f"drew {len(paths)} layouts in {folder}")
    return paths


def run(*arguments):
    result = subprocess.run(
        [sys.executable, SCRIPT, *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def assert_close(measured, expected):
    if math.isinf(expected):
        assert math.isinf(measured)
    else:
        assert measured == pytest.approx(expected, abs=DISTANCE_TOLERANCE_UM)


# Verdicts and distances

@pytest.mark.parametrize("case, group, code, rule_figures", EXPECTED, ids=[row[0] for row in EXPECTED])
def test_case(cases, case, group, code, rule_figures):
    result, figures = run(cases[case], case, "--rules", group)
    print(result.stdout + result.stderr)
    assert result.returncode == code
    for rule, (violations, worst) in rule_figures.items():
        assert figures[f"{rule}.violations"] == violations
        assert_close(figures[f"{rule}.worst_um"], worst)


def test_every_case_expected():
    assert sorted(row[0] for row in EXPECTED) == sorted(set(rule_layouts.CASES) - {"empty"})


def test_default_top_cell(cases):
    result, figures = run(cases["m1_fail"], "--rules", "M1")
    assert result.returncode == 1
    assert figures["M1.e.worst_um"] == pytest.approx(0.20, abs=DISTANCE_TOLERANCE_UM)


def test_importable(cases):
    figures = rules.measure(cases["lu_far"], "lu_far", ["LU.b"])
    print(figures)
    assert figures["LU.b"]["violations"] == 1
    assert figures["LU.b"]["worst_um"] == pytest.approx(25.0, abs=DISTANCE_TOLERANCE_UM)
    assert rules.broken(figures) == ["LU.b"]


# Unreadable input

def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    print(result.stderr)
    assert result.returncode == 2
    assert figures == {}


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result, figures = run(path)
    print(result.stderr)
    assert result.returncode == 2


def test_zero_byte_file(tmp_path):
    path = tmp_path / "zero.gds"
    path.write_bytes(b"")
    result, _ = run(path)
    print(result.stderr)
    assert result.returncode == 2


@pytest.mark.parametrize("group", rules.GROUPS)
def test_empty_layout(cases, group):
    result, _ = run(cases["empty"], "empty", "--rules", group)
    print(result.stderr)
    assert result.returncode == 2


def test_missing_top_cell(cases):
    result, _ = run(cases["m1_pass"], "absent_top", "--rules", "M1")
    print(result.stderr)
    assert result.returncode == 2


def test_missing_layer(cases):
    result, _ = run(cases["m1_pass"], "m1_pass", "--rules", "M1,M2")
    print(result.stderr)
    assert result.returncode == 2


def test_unknown_group(cases):
    result, _ = run(cases["m1_pass"], "m1_pass", "--rules", "M9")
    assert result.returncode == 2


def test_default_groups_need_every_layer(cases):
    result, _ = run(cases["lu_near"], "lu_near")
    print(result.stderr)
    assert result.returncode == 2
