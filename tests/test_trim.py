"""Tester trim sequence"""

import pytest

from nakedflash import search, trim
from nakedflash.search import SLICES, SyntheticSlice

MV = 1e-3
OFFSETS_MV = [-80, -40, -10, -1.1, -1.0, 0, 10, 40, 70]
STEPS_MV = [1.5, 3.0]


class SyntheticTester:
    """Synthetic tester: slices decoded from the pins they are given, with every request kept."""

    def __init__(self, slices):
        self.slices = {part.index: part for part in slices}
        self.requests = []

    def __call__(self, pins, level, settle, count):
        self.requests.append((tuple(pins), level, settle, count))
        codes = [search.code_from_bits(search.word_bits(word)) for word in pins]
        words = []
        for _ in range(count):
            word = 0
            for index, part in self.slices.items():
                word |= part.decide(level, codes[index]) << index
            words.append(word)
        return words


def all_slices(offset, step, noise=0.0, seed=0):
    return [SyntheticSlice(offset, step, index=index, noise=noise, seed=seed + index) for index in range(SLICES)]


def residuals(slices, outcome):
    """Threshold minus ideal of every slice at the code its pins carry."""
    values = []
    for part, word in zip(slices, outcome.pins):
        code = search.code_from_bits(search.word_bits(word))
        values.append(part.threshold(code) - part.ideal)
    return values


# Offsets of finding 4 through the tester

@pytest.mark.parametrize("step_mv", STEPS_MV)
@pytest.mark.parametrize("offset_mv", OFFSETS_MV)
def test_offsets_end_one_step_below_the_input(offset_mv, step_mv):
    slices = all_slices(offset_mv * MV, step_mv * MV)
    outcome = trim.trim(SyntheticTester(slices))
    errors = residuals(slices, outcome)
    print(f"offset {offset_mv:+} mV step {step_mv} mV: residuals "
          f"{min(errors) / MV:+.2f} to {max(errors) / MV:+.2f} mV, flagged {outcome.flagged}")

    # Pinned at an end when the offset is beyond 32 steps
    if abs(offset_mv) > 32 * step_mv:
        pinned = search.CODE_MAX if offset_mv < 0 else search.CODE_MIN
        assert [result.code for result in outcome.results] == [pinned] * SLICES
        assert outcome.flagged == list(range(SLICES))
    else:
        assert all(-step_mv * MV < error <= 0 for error in errors)
        assert outcome.flagged == []


@pytest.mark.parametrize("offset_mv", [-80, 70])
def test_finding_six_offsets_raise_the_flag(offset_mv):
    slices = all_slices(offset_mv * MV, 2.1 * MV)
    outcome = trim.trim(SyntheticTester(slices))
    print(outcome.report())
    assert outcome.flagged == list(range(SLICES))
    assert "Offset beyond the trim range: slice 00, 01" in outcome.report()


def test_mixed_offsets_get_their_own_words():
    offsets_mv = [-80, -40, -10, -1.1, -1.0, 0, 10, 40, 70, -25, 25, -5.5, 5.5, 2.05, -2.05]
    slices = [SyntheticSlice(value * MV, 2.1 * MV, index=index) for index, value in enumerate(offsets_mv)]
    outcome = trim.trim(SyntheticTester(slices))
    print(outcome.report())
    for part, result in zip(slices, outcome.results):
        expected = search.trim_search(search.held_input_decider([part]), [part.index])[0]
        assert result == expected
    assert outcome.flagged == [0, 8]


# The sequence the tester sees

def test_sequence_slice_by_slice():
    slices = all_slices(-10 * MV, 2.1 * MV)
    tester = SyntheticTester(slices)
    outcome = trim.trim(tester)
    print(f"{len(tester.requests)} requests")
    assert len(tester.requests) == 6 * SLICES
    assert outcome.requests == 6 * SLICES

    for number, (pins, level, settle, count) in enumerate(tester.requests):
        index = number // 6
        assert level == pytest.approx(search.ideal_threshold(index))
        assert settle == trim.SETTLE_CYCLES
        assert count == trim.DECISIONS

        # Trimmed slices hold their words and the rest stay at 0
        for other in range(SLICES):
            if other < index:
                assert pins[other] == outcome.pins[other]
            elif other > index:
                assert pins[other] == 0


def test_sign_bit_inverted_at_the_pins():
    # Offset binary trials 32, 48, 40, 36, 38, 37 for -10 mV at 2.1 mV
    tester = SyntheticTester([SyntheticSlice(-10 * MV, 2.1 * MV, index=7)])
    outcome = trim.trim(tester, slices=[7])
    words = [pins[7] for pins, *_ in tester.requests]
    print("pin words " + " ".join(f"{word:06b}" for word in words))
    assert words == [0b000000, 0b010000, 0b001000, 0b000100, 0b000110, 0b000101]
    assert outcome.pins[7] == 0b000100

    tester = SyntheticTester([SyntheticSlice(10 * MV, 2.1 * MV, index=7)])
    outcome = trim.trim(tester, slices=[7])
    words = [pins[7] for pins, *_ in tester.requests]
    print("pin words " + " ".join(f"{word:06b}" for word in words))
    assert words[:2] == [0b000000, 0b110000]
    assert outcome.results[0].code == -6
    assert outcome.pins[7] == 0b111010


def test_settle_and_decisions_reach_the_tester():
    tester = SyntheticTester([SyntheticSlice(0.0, index=3)])
    trim.trim(tester, slices=[3], settle=10, decisions=9)
    assert {(settle, count) for _, _, settle, count in tester.requests} == {(10, 9)}


def test_reference_sets_the_input():
    tester = SyntheticTester([SyntheticSlice(0.0, index=0)])
    trim.trim(tester, slices=[0], reference=0.30)
    assert all(level == pytest.approx(-0.30) for _, level, _, _ in tester.requests)


# Majority of 4 out of 7

class Flipping(SyntheticTester):
    """Tester that inverts the given number of decisions of the slice under trim in each request."""

    def __init__(self, slices, flips):
        super().__init__(slices)
        self.flips = flips

    def __call__(self, pins, level, settle, count):
        words = super().__call__(pins, level, settle, count)
        index = next(part.index for part in self.slices.values() if part.ideal == pytest.approx(level))
        return [word ^ (1 << index) if position < self.flips else word for position, word in enumerate(words)]


@pytest.mark.parametrize("offset_mv", [-40, -10, 0, 10, 40])
def test_three_wrong_decisions_are_outvoted(offset_mv):
    slices = all_slices(offset_mv * MV, 2.1 * MV)
    clean = trim.trim(SyntheticTester(slices))
    flipped = trim.trim(Flipping(slices, 3))
    print(f"offset {offset_mv:+} mV: codes {[result.code for result in flipped.results]}")
    assert flipped.pins == clean.pins


def test_four_wrong_decisions_change_the_code():
    slices = all_slices(-10 * MV, 2.1 * MV)
    clean = trim.trim(SyntheticTester(slices))
    flipped = trim.trim(Flipping(slices, 4))
    assert flipped.pins != clean.pins


@pytest.mark.parametrize("noise_mv", [0.5, 1.5])
@pytest.mark.parametrize("offset_mv", [-10, -1.0, 0, 1.0, 10])
def test_noise_near_the_threshold(offset_mv, noise_mv):
    slices = all_slices(offset_mv * MV, 2.1 * MV, noise=noise_mv * MV, seed=500)
    outcome = trim.trim(SyntheticTester(slices))
    errors = residuals(slices, outcome)
    margin = 2 * noise_mv * MV
    print(f"offset {offset_mv:+} mV noise {noise_mv} mV: residuals {min(errors) / MV:+.2f} to {max(errors) / MV:+.2f} mV")
    assert all(-2.1 * MV - margin < error <= margin for error in errors)

    # Repeat with the same seed
    again = trim.trim(SyntheticTester(all_slices(offset_mv * MV, 2.1 * MV, noise=noise_mv * MV, seed=500)))
    assert again.pins == outcome.pins


# Garbled and missing decisions

GOOD = [0] * trim.DECISIONS


@pytest.mark.parametrize("answer, message", [
    (None, "no decisions"),
    (GOOD[:-1], "returned 6 decisions"),
    (GOOD + [0], "returned 8 decisions"),
    ([], "returned 0 decisions"),
    (GOOD[:-1] + [None], "decision 7 of 7 is None"),
    (["x"] + GOOD[1:], "decision 1 of 7 is 'x'"),
    ([1 << SLICES] + GOOD[1:], "not a 15-bit"),
    ([-1] + GOOD[1:], "not a 15-bit"),
    ([1.0] + GOOD[1:], "not a 15-bit"),
    ([True] + GOOD[1:], "not a 15-bit"),
    (5, "expected 7 therm words"),
])
def test_bad_answer_fails(answer, message):
    print(f"tester answer {answer!r}")
    with pytest.raises(trim.TrimError, match=message):
        trim.trim(lambda pins, level, settle, count: answer, slices=[7])


def test_answer_dropped_midway_fails():
    part = SyntheticSlice(0.0, index=7)
    tester = SyntheticTester([part])

    def dropping(pins, level, settle, count):
        words = tester(pins, level, settle, count)
        return words if len(tester.requests) < 4 else words[:3]

    with pytest.raises(trim.TrimError, match="returned 3 decisions"):
        trim.trim(dropping, slices=[7])
    assert len(tester.requests) == 4


@pytest.mark.parametrize("arguments", [dict(slices=[]), dict(slices=[3, 3]), dict(slices=[15]),
                                       dict(settle=-1), dict(decisions=0)])
def test_bad_arguments(arguments):
    with pytest.raises(ValueError):
        trim.trim(SyntheticTester([SyntheticSlice(0.0)]), **arguments)


def test_even_decisions_rejected():
    with pytest.raises(ValueError, match="odd"):
        trim.trim(SyntheticTester([SyntheticSlice(0.0)]), slices=[7], decisions=6)


# Report

def test_report_lists_every_slice():
    slices = all_slices(0.0, 2.1 * MV)
    slices[4] = SyntheticSlice(-80 * MV, 2.1 * MV, index=4)
    lines = []
    outcome = trim.trim(SyntheticTester(slices), log=lines.append)
    text = outcome.report()
    print(text)
    rows = [line for line in text.splitlines() if line.startswith("| ") and line[2:4].isdigit()]
    assert len(rows) == SLICES
    assert "| 04 | -150.0 | +31 | 011111 | yes |" in text
    assert "| 07 | +0.0 | -1 | 111111 |  |" in text
    assert "Offset beyond the trim range: slice 04" in text
    assert len([line for line in lines if "done" in line]) == SLICES
    assert len(lines) == 7 * SLICES
