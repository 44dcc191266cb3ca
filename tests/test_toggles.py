"""Trim pin toggle judgement"""

import pytest

from nakedflash import search, toggles

MV = 1e-3
STEP = 2.0 * MV
REFERENCE = [search.ideal_threshold(n) + 0.5 * STEP for n in range(search.SLICES)]


def judge(pin, moved):
    """Reasons for every slice, with the given slices moved by the given amounts."""
    toggled = [value + moved.get(n, 0.0) for n, value in enumerate(REFERENCE)]
    return {move.slice: toggles.wrong(move, 1.5 * MV, 3.0 * MV, 0.15 * MV)
            for move in toggles.moves(pin, REFERENCE, toggled)}


def test_weights():
    assert [toggles.weight(bit) for bit in range(search.TRIM_BITS)] == [1, 2, 4, 8, 16, -32]


def test_pins_in_order():
    assert len(toggles.PINS) == 90
    assert toggles.PINS[:7] == [(0, 0), (0, 1), (0, 2), (0, 3), (0, 4), (0, 5), (1, 0)]
    assert toggles.PINS[-1] == (14, 5)


@pytest.mark.parametrize("bit", range(search.TRIM_BITS))
def test_right_move_passes(bit):
    reasons = judge((7, bit), {7: STEP * toggles.weight(bit)})
    print(f"bit {bit}: {reasons[7]}")
    assert all(reason is None for reason in reasons.values())


@pytest.mark.parametrize("bit", range(search.TRIM_BITS))
@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0, 0.0])
def test_wrong_weight_or_sign_fails(bit, factor):
    reasons = judge((3, bit), {3: factor * STEP * toggles.weight(bit)})
    print(f"bit {bit} at {factor} of its weight: {reasons[3]}")
    assert reasons[3] is not None
    assert [n for n, reason in reasons.items() if reason] == [3]


def test_sign_bit_must_lower_the_threshold():
    assert judge((0, 5), {0: -32 * STEP})[0] is None
    assert "wrong sign" in judge((0, 5), {0: 32 * STEP})[0]
    assert "wrong sign" in judge((0, 4), {0: -16 * STEP})[0]


def test_pin_reaching_another_slice_fails_twice():
    reasons = judge((4, 2), {5: 4 * STEP})
    assert set(n for n, reason in reasons.items() if reason) == {4, 5}
    assert "did not change" in reasons[5]


def test_stray_limit():
    assert judge((4, 2), {4: 4 * STEP, 9: 0.1 * MV})[9] is None
    assert judge((4, 2), {4: 4 * STEP, 9: -0.2 * MV})[9] is not None


def test_missing_threshold_is_wrong():
    toggled = list(REFERENCE)
    toggled[6] = None
    reasons = [toggles.wrong(move, 1.5 * MV, 3.0 * MV, 0.15 * MV) for move in toggles.moves((6, 0), REFERENCE, toggled)]
    assert reasons[6] == "no threshold in the sweep"


def test_moves_need_every_slice():
    with pytest.raises(ValueError):
        toggles.moves((0, 0), REFERENCE[:14], REFERENCE)
    with pytest.raises(ValueError):
        toggles.moves((0, 0), [None] + REFERENCE[1:], REFERENCE)
