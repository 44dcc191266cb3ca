"""Failure patterns of ngspice logs"""

import pytest

from nakedflash import ngspice


def test_warned_singular_matrix_passes():
    ngspice.check("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x1#NOI\n", "log")


@pytest.mark.parametrize("text", ["singular matrix: check node a", "Error: singular matrix", "run simulation(s) aborted"])
def test_failures_raise(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(text, "log")
