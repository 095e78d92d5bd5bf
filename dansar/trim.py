"""Production trim of the five MSB-side bit weights with the converter's own comparator."""

from __future__ import annotations

import dataclasses
import itertools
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

# Search windows in half counts. The offset search starts within the offset budget, the
# first search of a bit within the weight-error budget around the offset, and the second
# around the flip that the first flip and the offset predict. A search that finds its flip
# against a window's edge goes on past it.
OFFSET_WINDOW = 16
FIRST_WINDOW = 7
SECOND_WINDOW = 3

# Largest estimated relative residual, in counts, that the joint choice of counts accepts.
# A centre is known to a quarter count, so the true residual can reach one count.
RELATIVE_BOUND = 0.75

# Largest estimated relative residual of a die that trims, in counts: 0.5 LSB at the
# smallest packet of the plan, 0.37 LSB
TRIM_RANGE = 1.35

# The joint choice weighs the largest code error against the largest relative residual
# on these scales, in counts: about 1.8 LSB and 0.45 LSB at a 0.45 LSB packet
CODE_SCALE = 4.0
RELATIVE_SCALE = 1.0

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
    `counts` are the ones chosen together and written, and `chained` the ones that
    matching each bit to the bits below it would have given.
    """

    counts: dict[int, int]
    offset_half_counts: float
    flips: dict[int, tuple[float, float]]
    measurements: int
    chained: dict[int, int] = dataclasses.field(default_factory=dict)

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
    """Find the five counts from searches with zero counts written, then write them.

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

    # Every search runs with zero counts on the pins. Counts matched one bit at a time would
    # carry an LSB-half error up the chain, doubling at each bit, and leave the pins.
    write(pin_counts({bit: 0 for bit in BITS}))

    # Offset, with nothing flipped
    offset = _search(lambda half_counts: decide(OFFSET, 0, half_counts), OFFSET, 0,
                     (-OFFSET_WINDOW, OFFSET_WINDOW))

    flips: dict[int, tuple[float, float]] = {}
    seen_offset = offset
    for bit in BITS:
        # The flips lie at the weight error plus and minus the offset, so the first one
        # and the offset predict the second. The offset that the frames show can move with
        # the array state, so each bit starts from the one that the bit before showed.
        found = {}
        for direction in directions:
            if found:
                (other, flip), = found.items()
                centre = flip - 2 * seen_offset if other == 0 else flip + 2 * seen_offset
                width = SECOND_WINDOW
            else:
                centre = seen_offset
                width = FIRST_WINDOW
            centre = min(max(centre, CAL_COUNT_MIN), CAL_COUNT_MAX)
            window = (math.floor(centre) - width, math.ceil(centre) + width)
            found[direction] = _search(lambda half_counts: decide(bit, direction, half_counts), bit, direction,
                                       window)
        flips[bit] = (found[0], found[1])
        seen_offset = (found[0] - found[1]) / 2

    # The offset moves the two flips apart by the same amount, so their mean is free of it
    centres = {bit: (flips[bit][0] + flips[bit][1]) / 4 for bit in BITS}
    chained = chained_counts(centres)
    counts = choose_counts(centres)
    write(pin_counts(counts))
    return TrimResult(counts=counts, offset_half_counts=offset, flips=flips, measurements=taken,
                      chained=chained)


def chained_counts(centres: dict[int, float]) -> dict[int, int]:
    """The counts that matching each bit to the bits below it, as counted, would give.

    Each leaves at most half a count of relative residual, but an LSB-half error doubles
    along them, so they can lie outside the pins.
    """
    counts: dict[int, int] = {}
    for bit in BITS:
        counts[bit] = math.floor(centres[bit] + sum(counts.values()) + 0.5)
    return counts


def absolute_errors(centres: dict[int, float]) -> dict[int, float]:
    """Each bit's weight error against its binary weight, in counts, with no count applied.

    A centre is a bit's error less the sum of the smaller bits' errors, because the LSB
    half and the redundant unit weigh the binary sum of everything below bit 5.
    """
    found: dict[int, float] = {}
    for bit in BITS:
        found[bit] = centres[bit] + sum(found[lower] for lower in BITS if lower < bit)
    return found


def lsb_half_error(absolute: dict[int, float]) -> float:
    """The LSB half's weight error in counts, from errors found against an exact LSB half.

    A flip only compares a bit with the bits below it, so an LSB half light by e reads
    exactly like bit b heavy by 2^(b-5) e. The bridge mismatches about as much as one MSB
    unit, so the likeliest split of the errors over the 31 MSB units and the LSB half
    leaves the array's total error at zero.
    """
    return -sum(absolute.values()) / 32


def split_errors(absolute: dict[int, float]) -> tuple[dict[int, float], float]:
    """The MSB bits' errors and the LSB half's error, in counts, split as lsb_half_error does."""
    lsb_half = lsb_half_error(absolute)
    return {bit: absolute[bit] + 2 ** (bit - BITS[0]) * lsb_half for bit in BITS}, lsb_half


def residuals(absolute: dict[int, float], counts: dict[int, int],
              lsb_half: float = 0.0) -> tuple[dict[int, float], dict[int, float]]:
    """Absolute and relative residuals in counts for the given counts.

    The relative residual is what a flip of the bit against all smaller ones shows.
    """
    left = {bit: absolute[bit] - counts[bit] for bit in BITS}
    relative = {bit: left[bit] - sum(left[lower] for lower in BITS if lower < bit) - lsb_half for bit in BITS}
    return left, relative


def code_errors(left: dict[int, float], absolute: dict[int, float], lsb_half: float = 0.0) -> list[float]:
    """Code error in counts at the centre of every MSB code.

    The input is sampled on the raw array, so its scale follows the absolute errors of the
    five bits and the LSB half with no count applied, while the DAC weighs each bit with
    its count: at code C the error is the sum of the residuals `left` of the bits set and
    half the LSB half's error, less C / 1024 of the raw array's total error.
    """
    scale = sum(absolute.values()) + lsb_half
    errors = []
    for pattern in range(32):
        code = pattern * 32 + 16
        errors.append(sum(left[bit] for bit in BITS if code >> bit & 1) + lsb_half / 2 - code / 1024 * scale)
    return errors


def choose_counts(centres: dict[int, float]) -> dict[int, int]:
    """The five counts chosen together from the centres.

    The chained counts leave each bit within half a count of the bits below, but a
    residual at bit 5 is copied into every larger bit, so the top codes move by several
    LSB. The same happens when the LSB half itself is light, so the errors are first split
    between the MSB bits and the LSB half. Among the counts near each bit's error and the
    chained count, we take those that keep every estimated relative residual within
    RELATIVE_BOUND with the smallest code error over the 32 MSB codes, and on a tie the
    ones nearest the chained counts. A die for which no choice within the pins keeps every
    estimated relative residual within TRIM_RANGE raises an error.
    """
    absolute, lsb_half = split_errors(absolute_errors(centres))
    chained = chained_counts(centres)
    choices = []
    for bit in BITS:
        near = set(range(math.floor(absolute[bit]) - 1, math.ceil(absolute[bit]) + 2)) | {chained[bit]}
        choices.append(sorted(count for count in near if COUNT_MIN <= count <= COUNT_MAX))

    best, best_cost, best_relative = None, None, None
    for candidate in itertools.product(*choices):
        counts = dict(zip(BITS, candidate))
        left, relative = residuals(absolute, counts, lsb_half)
        worst_relative = max(abs(relative[bit]) for bit in BITS)
        worst_code = max(abs(error) for error in code_errors(left, absolute, lsb_half))
        cost = (max(worst_relative, RELATIVE_BOUND), max(worst_code / CODE_SCALE, worst_relative / RELATIVE_SCALE),
                sum(abs(counts[bit] - chained[bit]) for bit in BITS))
        if best_cost is None or cost < best_cost:
            best, best_cost, best_relative = counts, cost, relative

    # past TRIM_RANGE no packet of the plan keeps the worst bit within 0.5 LSB
    if best is None or max(abs(value) for value in best_relative.values()) > TRIM_RANGE:
        outside = [bit for bit in BITS if not COUNT_MIN <= chained[bit] <= COUNT_MAX]
        if outside:
            bit = outside[0]
            raise TrimError(bit, f"count {chained[bit]} (centre {centres[bit]:g} counts) is outside "
                                 f"{COUNT_MIN}..{COUNT_MAX}")
        bit = max(BITS, key=lambda bit: abs(best_relative[bit]))
        raise TrimError(bit, f"no counts within {COUNT_MIN}..{COUNT_MAX} leave its relative residual within "
                             f"{TRIM_RANGE:g} count ({best_relative[bit]:+.2f})")
    return best


def _search(decision: Callable[[int], int], bit: Optional[int], direction: int,
            window: tuple[int, int] = (CAL_COUNT_MIN, CAL_COUNT_MAX)) -> float:
    """Binary search of cal_count for the flip, in half counts.

    With direction 0 a larger cal_count fires more charge off the P plate, so the
    decision is 0 at the bottom of the range and 1 at the top. Direction 1 negates
    cal_count and reverses that. The ends of the window are taken as given, not
    measured. A flip found against an end of the window is searched again out to
    that end of cal_count, and a flip found against an end of cal_count is an error.
    """
    bottom = direction
    low, high = max(window[0], CAL_COUNT_MIN), min(window[1], CAL_COUNT_MAX)
    if high - low < 2:
        raise ValueError(f"search window {window} holds no value to measure")
    measured = set()
    reach = high - low
    while True:
        while high - low > 1:
            middle = (low + high) // 2
            measured.add(middle)
            if decision(middle) == bottom:
                low = middle
            else:
                high = middle

        # past an edge of the window, by twice as far each time
        if high not in measured and high < CAL_COUNT_MAX:
            high = min(high + reach, CAL_COUNT_MAX)
        elif low not in measured and low > CAL_COUNT_MIN:
            low = max(low - reach, CAL_COUNT_MIN)
        else:
            break
        reach *= 2

    for end in (CAL_COUNT_MIN, CAL_COUNT_MAX):
        if end in (low, high):
            raise TrimError(bit, f"direction {direction} search reached the end of cal_count at {end}")
    return (low + high) / 2
