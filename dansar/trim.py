"""Production trim of the five MSB-side bit weights with the converter's own comparator."""

from __future__ import annotations

import dataclasses
import math
import numbers
from typing import Callable, Optional, Sequence

import numpy as np

BITS = (5, 6, 7, 8, 9)
OFFSET = None

CAL_COUNT_MIN = -64
CAL_COUNT_MAX = 63
COUNT_MIN = -16
COUNT_MAX = 15

Measure = Callable[[Optional[int], int, int], int]
Write = Callable[[Sequence[int]], None]


class TrimError(RuntimeError):
    """A trim step that cannot give a valid count. `bit` is 5..9, or None for the offset."""

    def __init__(self, bit: Optional[int], message: str):
        self.bit = bit
        name = "offset" if bit is None else f"bit {bit}"
        super().__init__(f"{name}: {message}")


@dataclasses.dataclass
class TrimResult:
    """Counts per bit, the offset taken before trim, and each bit's flip points.

    Flip points and the offset are in half counts of cal_count. A flip point is the
    centre of the step between the two cal_count values where the decision changed.
    """

    counts: dict[int, int]
    offset_half_counts: float
    flips: dict[int, tuple[float, float]]
    measurements: int

    @property
    def pins(self) -> list[int]:
        return pin_counts(self.counts)


def pin_counts(counts: dict[int, int]) -> list[int]:
    """The five counts in pin order, bit 5 (trim[4:0]) first."""
    return [counts[bit] for bit in BITS]


def pin_word(counts: Sequence[int]) -> int:
    """The 25-bit trim word for five counts in pin order."""
    word = 0
    for index, count in enumerate(counts):
        if not COUNT_MIN <= count <= COUNT_MAX:
            raise ValueError(f"count {count} of bit {BITS[index]} is outside {COUNT_MIN}..{COUNT_MAX}")
        word |= (count & 31) << (5 * index)
    return word


def _decision(value, bit: Optional[int]) -> int:
    if isinstance(value, (numbers.Integral, np.bool_)) and value in (0, 1):
        return int(value)
    raise TrimError(bit, f"measure() returned {value!r}, expected 0 or 1")


def trim(measure: Measure, write: Write, repeats: int = 1, directions: Sequence[int] = (0, 1)) -> TrimResult:
    """Find and write the five counts, bit 5 first.

    measure(bit, direction, half_counts) runs one trim measurement with cal_bit for
    `bit` (None selects cal_bit 7, the offset), cal_dir = direction and cal_count =
    half_counts, and returns cal_out. write(counts) sets the trim pins to five counts,
    bit 5 first. With repeats > 1 each point takes the majority of that many decisions.
    """
    if not isinstance(repeats, int) or repeats < 1 or repeats % 2 == 0:
        raise ValueError(f"repeats must be a positive odd integer, not {repeats!r}")
    if sorted(directions) != [0, 1]:
        raise ValueError(f"directions must hold 0 and 1 once each, not {directions!r}")

    taken = 0

    def decide(bit: Optional[int], direction: int, half_counts: int) -> int:
        nonlocal taken
        ones = 0
        for _ in range(repeats):
            ones += _decision(measure(bit, direction, half_counts), bit)
            taken += 1
        return int(2 * ones > repeats)

    counts = {bit: 0 for bit in BITS}
    write(pin_counts(counts))

    # Offset, with nothing flipped
    offset = _search(lambda half_counts: decide(OFFSET, 0, half_counts), OFFSET, 0)

    flips: dict[int, tuple[float, float]] = {}
    for bit in BITS:
        counts[bit] = 0
        write(pin_counts(counts))

        found = {}
        for direction in directions:
            found[direction] = _search(lambda half_counts: decide(bit, direction, half_counts), bit, direction)
        flips[bit] = (found[0], found[1])

        # The offset moves the two flips apart by the same amount, so their mean is free of it
        centre = (found[0] + found[1]) / 2
        count = math.floor(centre / 2 + 0.5)
        if not COUNT_MIN <= count <= COUNT_MAX:
            raise TrimError(bit, f"count {count} (window centre {centre:g} half counts) is outside "
                                 f"{COUNT_MIN}..{COUNT_MAX}")

        # Every larger bit is measured against this one as trimmed
        counts[bit] = count
        write(pin_counts(counts))

    return TrimResult(counts=dict(counts), offset_half_counts=offset, flips=flips, measurements=taken)


def _search(decision: Callable[[int], int], bit: Optional[int], direction: int) -> float:
    """Binary search of cal_count for the flip, in half counts.

    With direction 0 a larger cal_count fires more charge off the P plate, so the
    decision is 0 at the bottom of the range and 1 at the top. Direction 1 negates
    cal_count and reverses that. The two ends are never measured. A search that
    converges onto either end has its flip at or beyond that end, and this is an
    error.
    """
    bottom = direction
    low, high = CAL_COUNT_MIN, CAL_COUNT_MAX
    while high - low > 1:
        middle = (low + high) // 2
        if decision(middle) == bottom:
            low = middle
        else:
            high = middle

    for end in (CAL_COUNT_MIN, CAL_COUNT_MAX):
        if end in (low, high):
            raise TrimError(bit, f"direction {direction} search reached the end of cal_count at {end}")
    return (low + high) / 2
