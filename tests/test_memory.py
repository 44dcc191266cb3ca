"""Reset memory bench helpers"""

import sys

import pytest

from conftest import ROOT
from nakedflash import search

sys.path.insert(0, str(ROOT / "benches"))
import memory  # noqa: E402

MV = 1e-3
RESOLUTION = 0.1 * MV


class RememberingSlices:
    """Slices whose threshold moves by half the memory towards the side of the last decision."""

    def __init__(self, thresholds, memory_mv):
        self.thresholds = list(thresholds)
        self.memory = memory_mv * MV
        self.last = [None] * len(self.thresholds)
        self.calls = []

    def threshold(self, index):
        if self.last[index] is None:
            return self.thresholds[index]
        return self.thresholds[index] + (0.5 if self.last[index] else -0.5) * self.memory

    def __call__(self, levels, role):
        decisions = [level > self.threshold(index) for index, level in enumerate(levels)]
        self.calls.append((role, list(levels), decisions))
        self.last = decisions
        return decisions


def run(slices, sign, centres, half_width=1.6 * MV, margin=memory.AGGRESSOR, references=None):
    brackets = [search.Bracket(centre, centre) for centre in centres]
    references = centres if references is None else references
    decide = memory.aggressed(slices, sign, brackets, references, margin)
    return search.bracket_thresholds(decide, centres, half_width, RESOLUTION, widenings=6)


@pytest.mark.parametrize("memory_mv", [0.0, 0.7, 2.5, -1.2, 6.0])
def test_shift_is_the_memory(memory_mv):
    thresholds = [-0.41, 0.002, 0.27]
    centres = [value + 0.9 * MV for value in thresholds]
    slices = RememberingSlices(thresholds, memory_mv)
    after_above = run(slices, 1, centres)
    after_below = run(slices, -1, after_above)
    for above, below in zip(after_above, after_below):
        shift = above - below
        print(f"memory {memory_mv:+.1f} mV: shift {shift / MV:+.2f} mV")
        assert shift == pytest.approx(memory_mv * MV, abs=RESOLUTION + 1e-12)


def test_aggressor_before_every_step():
    slices = RememberingSlices([0.01, -0.2], 1.0)
    run(slices, -1, [0.0, -0.21], half_width=3.2 * MV)
    roles = [role for role, _, _ in slices.calls]
    print(f"{len(roles) // 2} steps")
    assert roles == ["aggressor", "step"] * (len(roles) // 2)
    for (_, aggressors, decided), (_, levels, _) in zip(slices.calls[0::2], slices.calls[1::2]):
        assert decided == [False, False]
        for aggressor, level in zip(aggressors, levels):
            assert aggressor <= level - memory.AGGRESSOR + 1e-12


def test_aggressor_ends_margin_beyond_the_threshold():
    slices = RememberingSlices([0.15], 0.0)
    run(slices, 1, [0.15 - 12 * MV])
    last = slices.calls[-2]
    assert last[0] == "aggressor"
    # The last aggressor sits margin above the bracket's upper end, which is within two steps of the threshold
    assert 0.15 + memory.AGGRESSOR <= last[1][0] <= 0.15 + memory.AGGRESSOR + 2 * RESOLUTION


def test_wrong_aggressor_decision_fails():
    slices = RememberingSlices([0.05], 0.0)
    with pytest.raises(memory.AggressorError, match="expected all above"):
        run(slices, 1, [0.0])


@pytest.mark.parametrize("code, name", [(-32, "m32"), (-1, "m1"), (0, "p0"), (31, "p31")])
def test_code_name(code, name):
    assert memory.code_name(code) == name


def test_aggressor_stays_margin_beyond_the_reference():
    slices = RememberingSlices([-0.02], 30.0)
    reference = -0.005
    found = run(slices, 1, [-0.02], half_width=3.2 * MV, references=[reference])
    aggressors = [levels[0] for role, levels, _ in slices.calls if role == "aggressor"]
    print(f"threshold after above {found[0] / MV:+.2f} mV, aggressors {min(aggressors) / MV:+.2f} to "
          f"{max(aggressors) / MV:+.2f} mV")
    assert min(aggressors) >= reference + memory.AGGRESSOR - 1e-12
    assert found[0] == pytest.approx(-0.02 + 15 * MV, abs=RESOLUTION)
