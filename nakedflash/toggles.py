"""Trim pin toggles on the whole macro."""

from dataclasses import dataclass

from . import search

PINS = [(n, bit) for n in range(search.SLICES) for bit in range(search.TRIM_BITS)]


def weight(bit):
    """Code of the trim word with this bit alone set: 1, 2, 4, 8, 16, or -32 for the sign bit."""
    return search.code_from_bits([int(index == bit) for index in range(search.TRIM_BITS)])


@dataclass(frozen=True)
class Move:
    """Threshold move of one slice when one pin is toggled, in volts; None where no threshold was found."""

    pin: tuple
    slice: int
    move: float | None

    @property
    def toggled(self):
        return self.slice == self.pin[0]

    @property
    def step(self):
        """Move per code of the toggled bit."""
        return None if self.move is None else self.move / weight(self.pin[1])


def moves(pin, reference, toggled):
    """Moves of every slice from the reference thresholds to those with pin toggled."""
    if len(reference) != search.SLICES or len(toggled) != search.SLICES:
        raise ValueError(f"expected {search.SLICES} thresholds each, got {len(reference)} and {len(toggled)}")
    if any(value is None for value in reference):
        raise ValueError("every slice needs a reference threshold")
    return [Move(pin, n, None if after is None else after - before)
            for n, (before, after) in enumerate(zip(reference, toggled))]


def wrong(move, lowest_step, highest_step, stray):
    """Why a move is wrong, or None when it is right.

    The toggled slice must move by its bit's weight in codes times a step from lowest_step
    to highest_step, which also fixes the sign. Every other slice must stay within stray.
    """
    if move.move is None:
        return "no threshold in the sweep"
    if move.toggled:
        if move.step < 0:
            return f"moved {move.move * 1e3:+.3f} mV, the wrong sign"
        if not lowest_step <= move.step <= highest_step:
            return f"moved {move.move * 1e3:+.3f} mV, {move.step * 1e3:.3f} mV a code"
        return None
    if abs(move.move) > stray:
        return f"moved {move.move * 1e3:+.3f} mV, though its pins did not change"
    return None
