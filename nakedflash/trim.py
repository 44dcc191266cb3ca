"""Production trim sequence"""

import operator
from dataclasses import dataclass

from . import search

DECISIONS = 7
# The trim pins drive through 1 kohm and the LSB finger chains settle over several resets, so wait a few cycles after each bit
SETTLE_CYCLES = 4
THERM_MASK = (1 << search.SLICES) - 1


class TrimError(search.SearchError):
    pass


@dataclass(frozen=True)
class Trim:
    """Outcome of a tester trim: one search result a slice, in the order trimmed."""

    results: tuple
    reference: float
    settle: int
    decisions: int
    requests: int

    @property
    def pins(self):
        """Pin words of all slices, trim_NN_5..trim_NN_0 of slice NN at index NN, 0 for a slice not trimmed."""
        words = [0] * search.SLICES
        for result in self.results:
            words[result.slice] = result.pins
        return words

    @property
    def flagged(self):
        return [result.slice for result in self.results if result.out_of_range]

    def report(self):
        lines = [f"Trim at vrefp - vrefn = {self.reference * 1e3:.1f} mV, {self.decisions} decisions a bit, "
                 f"majority of {self.decisions // 2 + 1}, {self.settle} cycles of settling after each bit",
                 "",
                 "| Slice | Input (mV) | Code | Pins b5..b0 | Out of range |",
                 "|---|---|---|---|---|"]
        for result in self.results:
            level = search.ideal_threshold(result.slice, self.reference)
            flag = "yes" if result.out_of_range else ""
            lines.append(f"| {result.slice:02d} | {level * 1e3:+.1f} | {result.code:+d} | {result.pins:06b} | {flag} |")
        lines.append("")
        lines.append(f"{len(self.results)} slices trimmed in {self.requests} tester requests")
        if self.flagged:
            names = ", ".join(f"{index:02d}" for index in self.flagged)
            lines.append(f"Offset beyond the trim range: slice {names}")
        else:
            lines.append("No slice is beyond the trim range")
        return "\n".join(lines) + "\n"


def _therm_words(answer, count):
    """Check a tester's answer: exactly count therm words of 15 bits."""
    if answer is None:
        raise TrimError(f"the tester returned no decisions, expected {count}")
    try:
        words = list(answer)
    except TypeError:
        raise TrimError(f"the tester returned {answer!r}, expected {count} therm words") from None
    if len(words) != count:
        raise TrimError(f"the tester returned {len(words)} decisions, expected {count}")
    checked = []
    for position, word in enumerate(words):
        try:
            value = operator.index(word)
        except TypeError:
            value = None
        if value is None or isinstance(word, bool) or not 0 <= value <= THERM_MASK:
            raise TrimError(f"decision {position + 1} of {count} is {word!r}, not a 15-bit therm word")
        checked.append(value)
    return checked


class _SliceDecider:
    """decide(codes) for search.trim_search on one slice, one tester request a bit.

    trim_search asks for one decision per call and makes decisions calls a bit, so the
    first call of each bit sets the pins and takes all of that bit's decisions at once.
    """

    def __init__(self, tester, index, level, pins, settle, decisions, log):
        self.tester = tester
        self.index = index
        self.level = level
        self.pins = pins
        self.settle = settle
        self.decisions = decisions
        self.log = log
        self.calls = 0
        self.code = None
        self.pending = []
        self.requests = 0

    def __call__(self, codes):
        [code] = codes
        if self.calls % self.decisions == 0:
            self._request(code)
        elif code != self.code:
            raise TrimError(f"slice {self.index}: code changed from {self.code} to {code} within one bit")
        self.calls += 1
        return [self.pending.pop(0)]

    def _request(self, code):
        # Set the trial word, inverting bit 5 at the pins
        self.code = code
        trial = list(self.pins)
        trial[self.index] = search.TrimResult(self.index, code + search.SIGN_BIT).pins

        # Wait, then read therm_NN of this slice
        answer = self.tester(tuple(trial), self.level, self.settle, self.decisions)
        words = _therm_words(answer, self.decisions)
        self.pending = [bool((word >> self.index) & 1) for word in words]
        self.requests += 1
        if self.log:
            votes = sum(self.pending)
            self.log(f"trim: slice {self.index:02d} code {code:+3d} pins {trial[self.index]:06b}: "
                     f"{votes} of {self.decisions} above")


def trim(tester, slices=range(search.SLICES), reference=search.REFERENCE, settle=SETTLE_CYCLES,
         decisions=DECISIONS, log=None):
    """Trim the slices one after another as the tester does, with search.trim_search.

    tester(pins, level, settle, count) sets the 90 trim pins from pins (15 six-bit words,
    slice NN at index NN, bit b on trim_NN_b), holds vinp - vinn at level volts, waits settle
    clock cycles, and returns count therm words sampled on the following cycles (therm_NN at
    bit NN). Slices already trimmed keep their word and the rest stay at 0 while a slice is searched.
    """
    settle = search._integer(settle, 0, 1_000_000, "settle cycles")
    decisions = search._integer(decisions, 1, 99, "decisions a bit")
    indices = [search._integer(index, 0, search.SLICES - 1, "slice index") for index in slices]
    if not indices:
        raise ValueError("no slices to trim")
    if len(set(indices)) != len(indices):
        raise ValueError(f"slice listed twice in {indices}")

    pins = [0] * search.SLICES
    results = []
    requests = 0
    for index in indices:
        # Hold the input at the slice's ideal threshold and search its code
        level = search.ideal_threshold(index, reference)
        decide = _SliceDecider(tester, index, level, pins, settle, decisions, log)
        [result] = search.trim_search(decide, [index], majority=decisions)
        pins[index] = result.pins
        results.append(result)
        requests += decide.requests
        if log:
            flag = ", offset beyond the trim range" if result.out_of_range else ""
            log(f"trim: slice {index:02d} done, code {result.code:+d}, pins {result.pins:06b}{flag}")

    return Trim(tuple(results), reference, settle, decisions, requests)
