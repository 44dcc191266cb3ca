"""Loop filter synthesis tests."""

import importlib.util
import math
from pathlib import Path

import numpy
import pytest

SPEC = importlib.util.spec_from_file_location("loop", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def test_no_delay_gives_the_textbook_gains():
    # A second-order CIFB loop with an NRZ DAC and NTF (1 - 1/z)^2 feeds back 1 and 1.5
    found = loop.synthesize(0.0, 0.0)
    assert found["k1"] == pytest.approx(1.0, abs=1e-9)
    assert found["k2"] == pytest.approx(1.5, abs=1e-9)
    assert found["k0"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("delay", [0.0, 0.25, 0.5, 0.75])
@pytest.mark.parametrize("theta", [0.0, math.pi / (20 * math.sqrt(3))])
def test_the_loop_matches_its_target_response(delay, theta):
    found = loop.synthesize(delay, theta)
    assert found["residual"] < 1e-9
    print(f"delay {delay}, theta {theta:.4f}: k1 {found['k1']:.4f}, k2 {found['k2']:.4f}, k0 {found['k0']:.4f}")


def test_half_a_period_of_delay_needs_the_direct_path():
    found = loop.synthesize(0.5, 0.0)
    assert found["k0"] > 0.5
    assert found["k2"] > loop.synthesize(0.0, 0.0)["k2"]


def test_the_target_is_the_inverse_ntf():
    theta = 0.1
    target = loop.target_response(theta, taps=6)
    # 1 / NTF - 1 is the response to (2 cos theta z^-1 - z^-2) fed back through 1 / NTF
    c = math.cos(theta)
    expected = [2 * c, 4 * c * c - 1]
    assert numpy.allclose(target[:2], expected)


@pytest.mark.parametrize("delay", [-0.1, 1.0])
def test_a_delay_outside_one_period_is_refused(delay):
    with pytest.raises(ValueError):
        loop.synthesize(delay, 0.0)
