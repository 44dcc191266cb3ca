"""Search tests."""

import pytest

from nakedflash import search

from nakedflash.search import (
    CODE_MAX,
    CODE_MIN,
    SLICES,
    SearchError,
    SyntheticSlice,
    TrimResult,
    bisect_thresholds,
    bisection_steps,
    code_from_bits,
    held_input_decider,
    ideal_threshold,
    level_decider,
    trim_search,
    two_complement_bits,
    word_bits,
)

MV = 1e-3
OFFSETS_MV = [-80, -40, -10, -1.1, -1.0, 0, 10, 40, 70]
STEPS_MV = [1.5, 3.0]


class Counter:
    def __init__(self, decide):
        self.decide = decide
        self.calls = []

    def __call__(self, arguments):
        self.calls.append(list(arguments))
        return self.decide(arguments)


def trim_failures(search, offset, step, majority=1, noise=0.0):
    """Problems of a trim search run on all slices with the same offset, empty if it passes."""
    slices = [
        SyntheticSlice(offset, step, index=index, noise=noise, seed=1000 + index)
        for index in range(SLICES)
    ]
    results = search(held_input_decider(slices), SLICES, majority=majority)
    if len(results) != SLICES:
        return [f"{len(results)} results for {SLICES} slices"]

    # Trim range reaches about 32 steps either way
    beyond = abs(offset) > 32 * step

    failures = []
    for part, result in zip(slices, results):
        threshold = part.threshold(result.code)
        label = f"slice {part.index} code {result.code} threshold error {(threshold - part.ideal) / MV:+.2f} mV"
        if beyond:
            pinned = CODE_MAX if offset < 0 else CODE_MIN
            if result.code != pinned:
                failures.append(f"{label}: expected pinned at {pinned}")
            if not result.out_of_range:
                failures.append(f"{label}: out of range not flagged")
        elif noise:
            margin = 2 * noise
            if not part.ideal - step - margin < threshold <= part.ideal + margin:
                failures.append(f"{label}: not within one step below the input, widened by twice the noise")
        else:
            if not part.ideal - step < threshold <= part.ideal:
                failures.append(f"{label}: not within one step below the input")
            if result.out_of_range:
                failures.append(f"{label}: flagged out of range")
    return failures


def never_sets_bit(decide, slices, majority=1):
    for _ in range(6 * majority):
        decide([0] * slices)
    return [TrimResult(index, 0) for index in range(slices)]


def wrong_polarity(decide, slices, majority=1):
    offset_binary = [0] * slices
    for bit in reversed(range(6)):
        trial = [u | (1 << bit) for u in offset_binary]
        decisions = decide([u - 32 for u in trial])
        offset_binary = [t if not above else u for u, t, above in zip(offset_binary, trial, decisions)]
    return [TrimResult(index, u) for index, u in enumerate(offset_binary)]


def two_complement_search(decide, slices, majority=1):
    words = [0] * slices
    for bit in reversed(range(6)):
        trial = [word | (1 << bit) for word in words]
        decisions = decide([code_from_bits(word_bits(word)) for word in trial])
        words = [t if above else word for word, t, above in zip(words, trial, decisions)]
    return [TrimResult(index, code_from_bits(word_bits(word)) + 32) for index, word in enumerate(words)]


# Pin words

def test_ideal_thresholds():
    print("ideal thresholds of slices 0, 1, 7 and 14")
    assert ideal_threshold(0) == pytest.approx(-0.350, abs=1e-12)
    assert ideal_threshold(1) == pytest.approx(-0.300, abs=1e-12)
    assert ideal_threshold(7) == pytest.approx(0.0, abs=1e-12)
    assert ideal_threshold(14) == pytest.approx(0.350, abs=1e-12)
    with pytest.raises(ValueError):
        ideal_threshold(15)


@pytest.mark.parametrize(
    "code, bits",
    [
        (0, (0, 0, 0, 0, 0, 0)),
        (4, (0, 0, 1, 0, 0, 0)),
        (31, (1, 1, 1, 1, 1, 0)),
        (-1, (1, 1, 1, 1, 1, 1)),
        (-6, (0, 1, 0, 1, 1, 1)),
        (-32, (0, 0, 0, 0, 0, 1)),
    ],
)
def test_two_complement_bits(code, bits):
    print(f"code {code} to pins {bits}")
    assert two_complement_bits(code) == bits
    assert code_from_bits(bits) == code


def test_bits_round_trip():
    print("all 64 codes through the pins and back")
    for code in range(-32, 32):
        assert code_from_bits(two_complement_bits(code)) == code


@pytest.mark.parametrize("code", [-33, 32, 1.0, None])
def test_code_out_of_range(code):
    with pytest.raises(ValueError):
        two_complement_bits(code)


@pytest.mark.parametrize("bits", [(0, 0, 0, 0, 0), (0, 0, 0, 0, 0, 0, 0), (0, 0, 2, 0, 0, 0), (0, 0, -1, 0, 0, 0)])
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        code_from_bits(bits)


@pytest.mark.parametrize("word", [-1, 64])
def test_bad_word(word):
    with pytest.raises(ValueError):
        word_bits(word)


@pytest.mark.parametrize(
    "u, code, pins",
    [(0, -32, 32), (1, -31, 33), (31, -1, 63), (32, 0, 0), (36, 4, 4), (26, -6, 58), (63, 31, 31)],
)
def test_result_pins(u, code, pins):
    result = TrimResult(0, u)
    assert result.code == code
    assert result.pins == pins
    assert code_from_bits(result.bits) == code


# Bisection

def test_bisection_finds_thresholds():
    offsets_mv = [-30.0, -12.5, -7.3, -0.04, 0.0, 0.9, 2.2, 5.55, 8.0, 11.1, 14.0, 19.7, 25.0, -21.4, 3.3]
    slices = [SyntheticSlice(value * MV, index=index) for index, value in enumerate(offsets_mv)]
    low = [part.ideal - 60 * MV for part in slices]
    high = [part.ideal + 60 * MV for part in slices]
    resolution = 0.1 * MV
    decide = Counter(level_decider(slices))

    found = bisect_thresholds(decide, low, high, resolution)

    # Window 120 mV over 0.1 mV is 1200, so 11 decisions
    print(f"bisection took {len(decide.calls)} decisions")
    assert bisection_steps(low, high, resolution) == 11
    assert len(decide.calls) == 11
    assert all(len(levels) == SLICES for levels in decide.calls)
    for part, threshold in zip(slices, found):
        assert abs(threshold - part.threshold(0)) <= resolution / 2 + 1e-12


def test_bisection_uses_trim_code():
    slices = [SyntheticSlice(5 * MV, 2 * MV, index=7), SyntheticSlice(5 * MV, 2 * MV, index=8)]
    found = bisect_thresholds(level_decider(slices, code=-10), [-0.1, -0.05], [0.1, 0.15], 0.01 * MV)
    print(f"thresholds at code -10: {found}")
    assert found[0] == pytest.approx(-14 * MV, abs=0.01 * MV)
    assert found[1] == pytest.approx(0.05 - 14 * MV, abs=0.01 * MV)


def test_bisection_steps_at_power_of_two():
    assert bisection_steps([0.0], [0.0016], 0.0001) == 4
    assert bisection_steps([0.0, 0.0], [0.0016, 0.0017], 0.0001) == 5
    assert bisection_steps([0.0], [0.001], 0.01) == 1


@pytest.mark.parametrize("offset_mv", [80.0, -80.0])
def test_bisection_outside_window(offset_mv):
    slices = [SyntheticSlice(0.0, index=6), SyntheticSlice(offset_mv * MV, index=7)]
    low = [part.ideal - 60 * MV for part in slices]
    high = [part.ideal + 60 * MV for part in slices]
    print(f"threshold at {offset_mv} mV, window of +-60 mV")
    with pytest.raises(SearchError, match="slice 1"):
        bisect_thresholds(level_decider(slices), low, high, 0.1 * MV)


def test_bisection_wrong_decision_count():
    with pytest.raises(SearchError):
        bisect_thresholds(lambda levels: [True], [0.0, 0.0], [1.0, 1.0], 0.01)


@pytest.mark.parametrize("low, high", [([0.1], [0.1]), ([0.2], [0.1]), ([0.0, 0.0], [0.1])])
def test_bisection_bad_window(low, high):
    with pytest.raises(ValueError):
        bisect_thresholds(lambda levels: [True] * len(levels), low, high, 0.001)


# Trim search

@pytest.mark.parametrize("step_mv", STEPS_MV)
@pytest.mark.parametrize("offset_mv", OFFSETS_MV)
def test_trim_search(offset_mv, step_mv):
    failures = trim_failures(trim_search, offset_mv * MV, step_mv * MV)
    print(f"offset {offset_mv:+} mV step {step_mv} mV: {len(failures)} failures")
    assert failures == []


@pytest.mark.parametrize(
    "offset_mv, step_mv, code, pins, out_of_range",
    [
        (-10, 2.1, 4, 0b000100, False),
        (10, 2.1, -6, 0b111010, False),
        (0, 2.1, -1, 0b111111, False),
        (-1.0, 3.0, -1, 0b111111, False),
        (-1.1, 1.5, 0, 0b000000, False),
        (40, 1.5, -28, 0b100100, False),
        (-80, 3.0, 26, 0b011010, False),
        (70, 3.0, -24, 0b101000, False),
        (-80, 2.1, 31, 0b011111, True),
        (70, 1.5, -32, 0b100000, True),
    ],
)
def test_trim_known_codes(offset_mv, step_mv, code, pins, out_of_range):
    part = SyntheticSlice(offset_mv * MV, step_mv * MV, index=7)
    [result] = trim_search(held_input_decider([part]), 1)
    print(f"offset {offset_mv:+} mV step {step_mv} mV: code {result.code}, pins {result.pins:06b}")
    assert result.code == code
    assert result.u == code + 32
    assert result.pins == pins
    assert result.out_of_range is out_of_range


def test_trim_leaves_beyond_range_residual():
    part = SyntheticSlice(-80 * MV, 2.1 * MV, index=7)
    [result] = trim_search(held_input_decider([part]), 1)
    residual = part.threshold(result.code) - part.ideal
    print(f"residual at code {result.code}: {residual / MV:+.2f} mV")
    assert residual == pytest.approx(-13.85 * MV, abs=1e-9)


def test_trim_decision_sequence():
    part = SyntheticSlice(-10 * MV, 2.1 * MV, index=7)
    decide = Counter(held_input_decider([part]))
    trim_search(decide, 1)
    print(f"trial codes {[codes[0] for codes in decide.calls]}")
    assert [codes[0] for codes in decide.calls] == [0, 16, 8, 4, 6, 5]


def test_trim_slice_indices():
    slices = [SyntheticSlice(0.0, index=index) for index in (3, 9)]
    results = trim_search(held_input_decider(slices), [3, 9])
    assert [result.slice for result in results] == [3, 9]


@pytest.mark.parametrize("majority", [0, 2, -1, 1.0])
def test_trim_bad_majority(majority):
    with pytest.raises(ValueError):
        trim_search(lambda codes: [True] * len(codes), 1, majority=majority)


def test_trim_wrong_decision_count():
    with pytest.raises(SearchError):
        trim_search(lambda codes: [True, False], 3)


NOISY_OFFSETS_MV = [-10, -4, -1, 0, 1, 4, 10]


def test_trim_majority_decision_count():
    slices = [SyntheticSlice(0.0, index=index, noise=0.5 * MV, seed=index) for index in range(SLICES)]
    decide = Counter(held_input_decider(slices))
    trim_search(decide, SLICES, majority=7)
    print(f"majority of 7 took {len(decide.calls)} decisions")
    assert len(decide.calls) == 42


@pytest.mark.parametrize("noise_mv", [0.5, 1.5])
@pytest.mark.parametrize("offset_mv", NOISY_OFFSETS_MV)
def test_trim_majority_with_noise(offset_mv, noise_mv):
    failures = trim_failures(trim_search, offset_mv * MV, 2.1 * MV, majority=7, noise=noise_mv * MV)
    print(f"offset {offset_mv:+} mV with {noise_mv} mV noise, majority of 7: {len(failures)} failures")
    assert failures == []


def test_check_rejects_single_decisions_with_noise():
    failures = []
    for offset_mv in NOISY_OFFSETS_MV:
        failures += trim_failures(trim_search, offset_mv * MV, 2.1 * MV, majority=1, noise=1.5 * MV)
    print(f"one decision a bit with 1.5 mV noise: {len(failures)} failures")
    assert failures


# Checks against broken searches

@pytest.mark.parametrize("step_mv", STEPS_MV)
@pytest.mark.parametrize("offset_mv", OFFSETS_MV)
def test_check_rejects_search_that_sets_no_bit(offset_mv, step_mv):
    failures = trim_failures(never_sets_bit, offset_mv * MV, step_mv * MV)
    print(f"offset {offset_mv:+} mV step {step_mv} mV: {len(failures)} failures")
    assert failures


@pytest.mark.parametrize("step_mv", STEPS_MV)
@pytest.mark.parametrize("offset_mv", OFFSETS_MV)
def test_check_rejects_wrong_polarity(offset_mv, step_mv):
    failures = trim_failures(wrong_polarity, offset_mv * MV, step_mv * MV)
    print(f"offset {offset_mv:+} mV step {step_mv} mV: {len(failures)} failures")
    assert failures


def test_check_rejects_two_complement_search():
    failures = trim_failures(two_complement_search, -10 * MV, 2.1 * MV)
    print(f"two's complement search at -10 mV: {failures[:1]}")
    assert failures

    # Setting bit 5 first tries code -32 and keeps it, ending at -1
    part = SyntheticSlice(-10 * MV, 2.1 * MV, index=7)
    [result] = two_complement_search(held_input_decider([part]), 1)
    assert result.code == -1
    assert part.threshold(result.code) - part.ideal == pytest.approx(-11.05 * MV, abs=1e-9)


def test_bisection_reports_saturated_slices_at_the_window_edge():
    thresholds = [-0.5, 0.0, 0.5]
    saturated = []
    found = search.bisect_thresholds(lambda levels: [level > limit for level, limit in zip(levels, thresholds)],
                                     [-0.1] * 3, [0.1] * 3, 1e-3, saturated)
    assert saturated == [0, 2]
    assert found[0] == pytest.approx(-0.1, abs=1e-3)
    assert found[1] == pytest.approx(0.0, abs=1e-3)
    assert found[2] == pytest.approx(0.1, abs=1e-3)


def test_bisection_names_the_side_a_stuck_slice_lies_on():
    with pytest.raises(search.SearchError, match="slice 0 above at every level"):
        search.bisect_thresholds(lambda levels: [True], [-0.1], [0.1], 1e-3)
    with pytest.raises(search.SearchError, match="slice 0 below at every level"):
        search.bisect_thresholds(lambda levels: [False], [-0.1], [0.1], 1e-3)


# DC sweeps and centred brackets

def threshold_decider(thresholds):
    def decide(levels):
        return [level > threshold for level, threshold in zip(levels, thresholds, strict=True)]
    return decide


def test_sweep_threshold_inside():
    levels = [-0.02, 0.0, 0.02, 0.04]
    level, side = search.sweep_threshold(levels, [-0.3, -0.1, 0.1, 0.3])
    assert side == 0
    assert level == pytest.approx(0.01)


@pytest.mark.parametrize("differences, level, side", [
    ([0.1, 0.2, 0.3], -0.02, -1),
    ([-0.3, -0.2, -0.1], 0.02, 1),
])
def test_sweep_threshold_outside(differences, level, side):
    assert search.sweep_threshold([-0.02, 0.0, 0.02], differences) == (pytest.approx(level), side)


@pytest.mark.parametrize("differences, message", [
    ([-0.1, 0.1, -0.1, 0.1], "3 crossings"),
    ([0.2, 0.1, -0.1], "swapped"),
])
def test_sweep_threshold_fails(differences, message):
    levels = [0.01 * index for index in range(len(differences))]
    with pytest.raises(SearchError, match=message):
        search.sweep_threshold(levels, differences)


def test_bracket_keeps_the_tightest_bounds():
    bracket = search.Bracket(-0.01, 0.01)
    assert not bracket.known
    for level, above in [(0.004, True), (0.006, True), (-0.002, False), (-0.004, False), (0.001, True)]:
        bracket.record(level, above)
    assert bracket.known
    assert (bracket.low, bracket.high) == (pytest.approx(-0.002), pytest.approx(0.001))
    assert bracket.above(0.0, 0.04) == pytest.approx(0.041)
    assert bracket.above(0.005, 0.04) == pytest.approx(0.045)
    assert bracket.below(0.0, 0.04) == pytest.approx(-0.042)


@pytest.mark.parametrize("offset_mv", [0.0, 0.45, -0.7, 1.9, -1.9, 2.5, -3.9, 7.0, -15.0])
def test_bracket_finds_thresholds(offset_mv):
    centres = [0.1, -0.2]
    thresholds = [centre + offset_mv * MV for centre in centres]
    counter = Counter(threshold_decider(thresholds))
    found = search.bracket_thresholds(counter, centres, 2 * MV, 0.1 * MV)
    assert counter.calls[0] == centres
    for value, threshold in zip(found, thresholds):
        assert abs(value - threshold) <= 0.05 * MV + 1e-12
    assert len(counter.calls) <= search.bracket_decisions(2 * MV, 0.1 * MV)
    print(f"{offset_mv:+.2f} mV from the centre: {len(counter.calls)} decisions")


def test_bracket_decisions_inside_the_half_width():
    counter = Counter(threshold_decider([0.3 * MV]))
    search.bracket_thresholds(counter, [0.0], 2 * MV, 0.5 * MV)
    # Centre, the upper end, then two halvings of 2 mV
    assert [call[0] / MV for call in counter.calls] == pytest.approx([0.0, 2.0, 1.0, 0.5])


def test_bracket_widens_away_from_the_centre():
    counter = Counter(threshold_decider([-5 * MV]))
    [found] = search.bracket_thresholds(counter, [0.0], 2 * MV, 0.5 * MV)
    levels = [call[0] / MV for call in counter.calls]
    assert levels[:4] == pytest.approx([0.0, -2.0, -4.0, -8.0])
    assert found == pytest.approx(-5 * MV, abs=0.25 * MV)


def test_bracket_decisions_bound_is_reached():
    half_width, resolution = 2 * MV, 0.1 * MV
    most = 0
    for offset in range(-310, 311):
        counter = Counter(threshold_decider([offset * 0.1 * MV + 0.013 * MV]))
        search.bracket_thresholds(counter, [0.0], half_width, resolution)
        most = max(most, len(counter.calls))
    assert most == search.bracket_decisions(half_width, resolution)


def test_bracket_gives_up_after_its_widenings():
    with pytest.raises(SearchError, match="after 2 widenings"):
        search.bracket_thresholds(threshold_decider([0.1]), [0.0], 2 * MV, 0.1 * MV, widenings=2)


def test_bracket_saturates_at_its_limits():
    saturated = []
    found = search.bracket_thresholds(threshold_decider([-1.0, 0.0, 1.0]), [0.0] * 3, 2 * MV, 0.1 * MV,
                                      lowest=[-0.01] * 3, highest=[0.01] * 3, widenings=10, saturated=saturated)
    assert sorted(saturated) == [0, 2]
    assert found[0] == -0.01
    assert found[1] == pytest.approx(0.0, abs=0.05 * MV)
    assert found[2] == 0.01
    with pytest.raises(SearchError, match="above at every level down to"):
        search.bracket_thresholds(threshold_decider([-1.0]), [0.0], 2 * MV, 0.1 * MV, lowest=[-0.01], widenings=10)


def test_bracket_saturates_at_a_centre_on_its_limit():
    saturated = []
    found = search.bracket_thresholds(threshold_decider([0.5]), [0.2], 2 * MV, 0.1 * MV,
                                      highest=[0.2], saturated=saturated)
    assert saturated == [0]
    assert found == [0.2]


@pytest.mark.parametrize("arguments", [
    dict(centres=[], half_width=MV, resolution=MV),
    dict(centres=[0.0], half_width=0.0, resolution=MV),
    dict(centres=[0.0], half_width=MV, resolution=-MV),
    dict(centres=[0.0], half_width=MV, resolution=MV, factor=1.0),
    dict(centres=[0.5], half_width=MV, resolution=MV, highest=[0.2]),
])
def test_bracket_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        search.bracket_thresholds(lambda levels: [True] * len(levels), **arguments)


def test_bracket_wrong_decision_count():
    with pytest.raises(SearchError, match="expected 2 decisions"):
        search.bracket_thresholds(lambda levels: [True], [0.0, 0.1], MV, 0.1 * MV)
