"""The sequencer's rules in Python, as rtl/sar_sequencer.sv applies them."""

from __future__ import annotations

from typing import Sequence

import numpy as np

MSB_BITS = (5, 6, 7, 8, 9)
STATE_BITS = 11


def count_of(counts: Sequence[int], bit: int) -> int:
    """Signed trim count of MSB-side bit 5..9, counts given in pin order (bit 5 first)."""
    if len(counts) != len(MSB_BITS):
        raise ValueError(f"expected {len(MSB_BITS)} counts, got {len(counts)}")
    return int(counts[MSB_BITS.index(bit)])


def total_count(counts: Sequence[int], state: int) -> int:
    """Total count that a DAC state calls for: the counts of the MSB-side bits that are set.

    State bit k + 1 drives bit k, and state bit 0 is the redundant unit.
    """
    if not 0 <= state < 1 << STATE_BITS:
        raise ValueError(f"DAC state {state!r} is not an {STATE_BITS}-bit word")
    return sum(count_of(counts, bit) for bit in MSB_BITS if state >> (bit + 1) & 1)


def conversion_states(decisions: Sequence[int]) -> list[int]:
    """DAC state of each trial, bit 9 first, for the decisions taken so far.

    A decision of 1 keeps the bit under trial; the next bit is then tried.
    """
    if len(decisions) > 10 or any(decision not in (0, 1) for decision in decisions):
        raise ValueError(f"decisions must be up to ten 0 or 1 values, not {decisions!r}")
    states = []
    state = 1 << 10
    for index in range(10):
        states.append(state)
        if index == len(decisions):
            break
        position = 10 - index
        if not decisions[index]:
            state &= ~(1 << position)
        if position > 1:
            state |= 1 << (position - 1)
    return states


def code_of(decisions: Sequence[int]) -> int:
    """Output code of a conversion from its ten decisions, bit 9 first."""
    if len(decisions) != 10:
        raise ValueError(f"a conversion takes ten decisions, not {len(decisions)}")
    code = 0
    for decision in decisions:
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is not 0 or 1")
        code = code << 1 | decision
    return code


def fired_steps(counts: Sequence[int], decisions: Sequence[int]) -> list[int]:
    """Signed change of the fired count at each trial of a conversion and at the result.

    The ci-cells hold the total that the DAC state calls for, so each update fires the
    difference from the total fired so far.
    """
    code = code_of(decisions)
    states = conversion_states(decisions[:9])
    states.append(code << 1)
    fired = 0
    steps = []
    for state in states:
        target = total_count(counts, state)
        steps.append(target - fired)
        fired = target
    return steps


def total_counts(counts: Sequence[int], states):
    """total_count over an array of DAC states, for the model's conversions."""
    if len(counts) != len(MSB_BITS):
        raise ValueError(f"expected {len(MSB_BITS)} counts, got {len(counts)}")
    states = np.asarray(states)
    total = np.zeros(states.shape, dtype=np.int64)
    for bit, count in zip(MSB_BITS, counts):
        total += int(count) * ((states >> (bit + 1)) & 1)
    return total


# Trim measurements
TRIM_SELECTS = 8
SAMPLE_CYCLES = 1
SWITCH_CYCLE = 2
PHASE_CELLS = 31
CAL_COUNT_RANGE = (-64, 63)


def trim_states(select: int, direction: int) -> tuple[int, int]:
    """S0 and S1 of a trim measurement.

    cal_bit 0 to 4 flips bit 5 to 9 against every smaller bit and the redundant unit, and
    any other cal_bit flips nothing (the offset measurement).
    """
    if select not in range(TRIM_SELECTS) or direction not in (0, 1):
        raise ValueError(f"cal_bit {select!r} or cal_dir {direction!r} out of range")
    if select <= 4:
        upper = 1 << (select + 6)
        lower = upper - 1
    else:
        upper = lower = 0
    return (upper, lower) if direction else (lower, upper)


def trim_half_counts(counts: Sequence[int], select: int, direction: int, cal_count: int) -> int:
    """Signed half counts fired when S1 is set, P side positive.

    The total of S0 counts as fired already, and cal_count is negated for cal_dir 1.
    """
    if not CAL_COUNT_RANGE[0] <= cal_count <= CAL_COUNT_RANGE[1]:
        raise ValueError(f"cal_count {cal_count!r} is not a signed 7-bit value")
    first, second = trim_states(select, direction)
    difference = total_count(counts, second) - total_count(counts, first)
    return 2 * difference + (-cal_count if direction else cal_count)


def trim_phases(half_counts: int) -> list[tuple[int, int]]:
    """Cells and half cell fired in each high phase from S1 on, on the side of the sign.

    The half cell goes with the first phase, and every phase but the last fires 31 cells.
    The strobe follows the last phase, so a measurement has at least one.
    """
    cells, half = divmod(abs(half_counts), 2)
    phases = [(min(cells, PHASE_CELLS), half)]
    cells -= phases[0][0]
    while cells:
        phases.append((min(cells, PHASE_CELLS), 0))
        cells -= phases[-1][0]
    return phases


def select_of(bit) -> int:
    """cal_bit that selects MSB-side bit 5..9, or the offset measurement for None."""
    if bit is None:
        return TRIM_SELECTS - 1
    if bit not in MSB_BITS:
        raise ValueError(f"bit {bit!r} is not an MSB-side bit")
    return bit - MSB_BITS[0]
