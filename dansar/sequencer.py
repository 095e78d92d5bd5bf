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


def trim_states(bit, direction: int) -> tuple[int, int]:
    """DAC states before and after the switch of a trim frame; bit None is the offset frame.

    For direction 0 the first state has the bit low and every smaller bit and the
    redundant unit high, and the second is the reverse. Direction 1 runs the other way.
    """
    if direction not in (0, 1):
        raise ValueError(f"direction {direction!r} is not 0 or 1")
    if bit is None:
        return 0, 0
    if bit not in MSB_BITS:
        raise ValueError(f"bit {bit!r} is not an MSB-side bit")
    lower = (1 << (bit + 1)) - 1
    upper = 1 << (bit + 1)
    return (upper, lower) if direction else (lower, upper)


def trim_difference(counts: Sequence[int], bit, direction: int, half_counts: int) -> int:
    """Signed half counts fired at the switch of a trim frame, positive on P.

    The first state's total counts as fired, so the difference is twice the change of
    the total, with cal_count added for direction 0 and subtracted for direction 1.
    """
    if not -64 <= half_counts <= 63:
        raise ValueError(f"cal_count {half_counts} out of range")
    before, after = trim_states(bit, direction)
    change = 2 * (total_count(counts, after) - total_count(counts, before))
    return change + (-half_counts if direction else half_counts)
