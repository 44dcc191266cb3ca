"""Threshold and trim searches."""

import math
import operator
import random
from dataclasses import dataclass

from . import measure

SLICES = 15
REFERENCE = 0.35
TRIM_BITS = 6
CODE_MIN = -32
CODE_MAX = 31
SIGN_BIT = 1 << (TRIM_BITS - 1)
WORD_MAX = (1 << TRIM_BITS) - 1


class SearchError(RuntimeError):
    pass


def ideal_threshold(index, reference=REFERENCE):
    """Ideal threshold of slice index in volts, for a reference difference in volts."""
    index = _integer(index, 0, SLICES - 1, "slice index")
    return (2 * index - (SLICES - 1)) / (SLICES - 1) * reference


def _integer(value, lowest, highest, what):
    try:
        number = operator.index(value)
    except TypeError:
        raise ValueError(f"{what} must be an integer, got {value!r}") from None
    if isinstance(value, bool) or not lowest <= number <= highest:
        raise ValueError(f"{what} must lie in {lowest}..{highest}, got {value!r}")
    return number


def word_bits(word):
    """Split a six-bit pin word into bits (b0, ..., b5)."""
    word = _integer(word, 0, WORD_MAX, "pin word")
    return tuple((word >> bit) & 1 for bit in range(TRIM_BITS))


def two_complement_bits(code):
    """Pin bits (b0, ..., b5) of a trim code, two's complement with b5 the sign."""
    code = _integer(code, CODE_MIN, CODE_MAX, "trim code")
    return word_bits(code & WORD_MAX)


def code_from_bits(bits):
    """Trim code of the pin bits (b0, ..., b5)."""
    bits = list(bits)
    if len(bits) != TRIM_BITS:
        raise ValueError(f"expected {TRIM_BITS} bits, got {len(bits)}")
    word = 0
    for bit, value in enumerate(bits):
        if value not in (0, 1):
            raise ValueError(f"bit b{bit} must be 0 or 1, got {value!r}")
        word |= int(value) << bit
    return word - (1 << TRIM_BITS) if word & SIGN_BIT else word


@dataclass(frozen=True)
class TrimResult:
    """Outcome of the trim search for one slice, held as offset binary u = c + 32."""

    slice: int
    u: int
    out_of_range: bool = False

    def __post_init__(self):
        _integer(self.u, 0, WORD_MAX, "offset-binary code")

    @property
    def code(self):
        return self.u - SIGN_BIT

    @property
    def pins(self):
        return self.u ^ SIGN_BIT

    @property
    def bits(self):
        return word_bits(self.pins)


def _decisions(answer, count):
    decisions = [bool(above) for above in answer]
    if len(decisions) != count:
        raise SearchError(f"expected {count} decisions, got {len(decisions)}")
    return decisions


def bisection_steps(low, high, resolution):
    """Number of decisions that bisect the widest window down to resolution."""
    if not resolution > 0:
        raise ValueError(f"resolution must be positive, got {resolution!r}")
    widest = max(top - bottom for bottom, top in zip(low, high))

    # Allow for rounding where the ratio is an exact power of two
    return max(1, math.ceil(math.log2(widest / resolution) - 1e-9))


def bisect_thresholds(decide, low, high, resolution, saturated=None):
    """Thresholds of all slices, bisected side by side with one decide call a step.

    A slice that decides the same way at every level raises SearchError, unless a list
    is given as saturated: its index is then added there and its result is the window edge.
    """
    low = [float(value) for value in low]
    high = [float(value) for value in high]
    count = len(low)
    if count == 0 or len(high) != count:
        raise ValueError(f"need one window a slice, got {count} lows and {len(high)} highs")
    for index, (bottom, top) in enumerate(zip(low, high)):
        if not bottom < top:
            raise ValueError(f"slice {index}: window {bottom!r} to {top!r} is empty")
    steps = bisection_steps(low, high, resolution)

    went_above = [False] * count
    went_below = [False] * count
    for _ in range(steps):
        # Decide every slice at its midpoint
        levels = [(bottom + top) / 2 for bottom, top in zip(low, high)]
        decisions = _decisions(decide(list(levels)), count)

        # Keep the half that holds the threshold
        for index, above in enumerate(decisions):
            if above:
                high[index] = levels[index]
                went_above[index] = True
            else:
                low[index] = levels[index]
                went_below[index] = True

    # Reject slices that never turned inside their window
    stuck = []
    for index in range(count):
        if not went_below[index]:
            stuck.append(f"slice {index} above at every level, threshold may lie under the window")
        elif not went_above[index]:
            stuck.append(f"slice {index} below at every level, threshold may exceed the window")
        else:
            continue
        if saturated is not None:
            saturated.append(index)
    if stuck and saturated is None:
        raise SearchError("; ".join(stuck))

    return [(bottom + top) / 2 for bottom, top in zip(low, high)]


def trim_search(decide, slices=SLICES, majority=1):
    """Production trim search in offset binary, all slices side by side.

    decide(codes) takes one two's-complement code a slice, with the input
    held at each slice's ideal threshold, and returns one decision a slice.
    slices is the number of slices or a sequence of their indices.
    """
    try:
        indices = list(range(operator.index(slices)))
    except TypeError:
        indices = list(slices)
    count = len(indices)
    if count == 0:
        raise ValueError("no slices to trim")
    majority = _integer(majority, 1, 99, "majority")
    if majority % 2 == 0:
        raise ValueError(f"majority must be odd to avoid ties, got {majority}")

    offset_binary = [0] * count
    last = [False] * count
    for bit in reversed(range(TRIM_BITS)):
        # Set the bit on trial
        trial = [u | (1 << bit) for u in offset_binary]
        codes = [u - SIGN_BIT for u in trial]

        # Count the votes at the trial codes
        votes = [0] * count
        for _ in range(majority):
            for index, above in enumerate(_decisions(decide(list(codes)), count)):
                votes[index] += above

        # Keep the bit where the threshold is still below the input
        for index in range(count):
            last[index] = votes[index] > majority // 2
            if last[index]:
                offset_binary[index] = trial[index]

    # Flag codes pinned at an end whose last decision points outward
    results = []
    for index, u in enumerate(offset_binary):
        beyond = (u == WORD_MAX and last[index]) or (u == 0 and not last[index])
        results.append(TrimResult(indices[index], u, beyond))
    return results


class SyntheticSlice:
    """Comparator slice with a threshold of ideal + offset + step * (c + 1/2)."""

    def __init__(self, offset, step=0.0021, index=7, noise=0.0, seed=None):
        self.offset = float(offset)
        self.step = float(step)
        self.index = index
        self.ideal = ideal_threshold(index)
        self.noise = float(noise)
        self.random = random.Random(seed)

    def threshold(self, code=0):
        code = _integer(code, CODE_MIN, CODE_MAX, "trim code")
        return self.ideal + self.offset + self.step * (code + 0.5)

    def decide(self, level, code=0):
        """True when the input level, plus any decision noise, is above the threshold."""
        disturbance = self.random.gauss(0.0, self.noise) if self.noise else 0.0
        return level + disturbance > self.threshold(code)


def held_input_decider(slices):
    """decide(codes) for trim_search, input held at each slice's ideal threshold."""
    def decide(codes):
        return [part.decide(part.ideal, code) for part, code in zip(slices, codes, strict=True)]
    return decide


def level_decider(slices, code=0):
    """decide(levels) for bisect_thresholds, every slice at the same trim code."""
    def decide(levels):
        return [part.decide(level, code) for part, level in zip(slices, levels, strict=True)]
    return decide


def sweep_threshold(levels, differences):
    """Threshold of a DC sweep, where v(outb) - v(outa) rises through zero, as (level, side).

    side is 0 for a crossing inside the sweep. A difference that stays above zero puts the
    threshold under the sweep (side -1, level the first point), and one that stays below puts
    it over the sweep (side +1, level the last point).
    """
    crossings = measure.zero_crossings(levels, differences)
    if len(crossings) > 1:
        raise SearchError(f"{len(crossings)} crossings, at " + ", ".join(f"{level:.6g}" for level in crossings))
    if not crossings:
        if all(value >= 0 for value in differences):
            return float(levels[0]), -1
        if all(value <= 0 for value in differences):
            return float(levels[-1]), 1
        raise SearchError("the difference is zero over part of the sweep and crosses nowhere")
    if not differences[0] < 0 < differences[-1]:
        raise SearchError(f"the difference falls through zero at {crossings[0]:.6g}, so the outputs are swapped")
    return crossings[0], 0


class Bracket:
    """What the decisions so far say about one threshold, starting from an expected interval."""

    def __init__(self, low, high):
        self.low = float(low)
        self.high = float(high)
        self.seen_low = False
        self.seen_high = False

    def record(self, level, above):
        if above and (not self.seen_high or level < self.high):
            self.high = float(level)
            self.seen_high = True
        elif not above and (not self.seen_low or level > self.low):
            self.low = float(level)
            self.seen_low = True

    @property
    def known(self):
        return self.seen_low and self.seen_high

    def above(self, level, margin):
        """A level margin above both the threshold's upper bound and the level to be decided."""
        return max(level, self.high) + margin

    def below(self, level, margin):
        """A level margin below both the threshold's lower bound and the level to be decided."""
        return min(level, self.low) - margin


def bracket_decisions(half_width, resolution, factor=2.0, widenings=4):
    """Most decisions that bracket_thresholds can take for one slice."""
    most = 0
    for widened in range(widenings + 1):
        width = half_width if widened == 0 else half_width * factor ** (widened - 1) * (factor - 1)
        most = max(most, 2 + widened + bisection_steps([0.0], [width], resolution))
    return most


def bracket_thresholds(decide, centres, half_width, resolution, lowest=None, highest=None,
                       factor=2.0, widenings=4, saturated=None):
    """Thresholds of all slices, each bisected from its centre, with one decide call a step.

    Each slice first decides at its centre, then at centre -+ half_width on the side the
    threshold lies. An end that does not hold the flip becomes the near end of the next
    bracket, and the far end moves out to centre -+ half_width x factor^k, up to widenings
    times, after which SearchError is raised. A bracket is clipped at lowest and highest. A
    slice that still does not flip there raises SearchError, unless a list is given as
    saturated: its index is then added there and its result is that limit.
    """
    centres = [float(value) for value in centres]
    count = len(centres)
    lowest = [-math.inf] * count if lowest is None else [float(value) for value in lowest]
    highest = [math.inf] * count if highest is None else [float(value) for value in highest]
    if count == 0 or len(lowest) != count or len(highest) != count:
        raise ValueError(f"need one centre and limit a slice, got {count} centres, "
                         f"{len(lowest)} lower and {len(highest)} upper limits")
    for index, (centre, bottom, top) in enumerate(zip(centres, lowest, highest)):
        if not bottom <= centre <= top or not bottom < top:
            raise ValueError(f"slice {index}: centre {centre!r} outside its limits {bottom!r} to {top!r}")
    if not half_width > 0 or not resolution > 0:
        raise ValueError(f"half width and resolution must be positive, got {half_width!r} and {resolution!r}")
    if not factor > 1:
        raise ValueError(f"widening factor must exceed 1, got {factor!r}")
    widenings = _integer(widenings, 0, 64, "widenings")

    low = list(centres)
    high = list(centres)
    low_held = [False] * count
    high_held = [False] * count
    started = [False] * count
    reach = [half_width] * count
    widened = [0] * count
    result = [None] * count

    def widen(index, side):
        widened[index] += 1
        if widened[index] > widenings:
            raise SearchError(f"slice {index}: no flip between {low[index]:.6g} and {high[index]:.6g} "
                              f"after {widenings} widenings from {centres[index]:.6g}")
        reach[index] *= factor
        if side < 0:
            low[index] = max(centres[index] - reach[index], lowest[index])
        else:
            high[index] = min(centres[index] + reach[index], highest[index])

    def saturate(index, limit, where):
        if saturated is None:
            raise SearchError(f"slice {index} {where} its limit {limit:.6g}")
        saturated.append(index)
        result[index] = limit

    while any(value is None for value in result):
        # Decide at the centre, then at the open end, then bisect
        levels = []
        for index in range(count):
            if result[index] is not None:
                levels.append(result[index])
            elif not started[index]:
                levels.append(centres[index])
            elif not low_held[index]:
                levels.append(low[index])
            elif not high_held[index]:
                levels.append(high[index])
            else:
                levels.append((low[index] + high[index]) / 2)
        decisions = _decisions(decide(list(levels)), count)

        # Keep the part that holds the threshold
        for index, above in enumerate(decisions):
            if result[index] is not None:
                continue
            if not started[index]:
                started[index] = True
                if above:
                    if centres[index] <= lowest[index]:
                        saturate(index, lowest[index], "above at every level down to")
                        continue
                    high_held[index] = True
                    low[index] = max(centres[index] - half_width, lowest[index])
                else:
                    if centres[index] >= highest[index]:
                        saturate(index, highest[index], "below at every level up to")
                        continue
                    low_held[index] = True
                    high[index] = min(centres[index] + half_width, highest[index])
            elif not low_held[index]:
                if not above:
                    low_held[index] = True
                elif low[index] <= lowest[index]:
                    saturate(index, lowest[index], "above at every level down to")
                    continue
                else:
                    high[index] = low[index]
                    widen(index, -1)
            elif not high_held[index]:
                if above:
                    high_held[index] = True
                elif high[index] >= highest[index]:
                    saturate(index, highest[index], "below at every level up to")
                    continue
                else:
                    low[index] = high[index]
                    widen(index, 1)
            elif above:
                high[index] = levels[index]
            else:
                low[index] = levels[index]
            if low_held[index] and high_held[index] and high[index] - low[index] <= resolution * (1 + 1e-9):
                result[index] = (low[index] + high[index]) / 2

    return result
