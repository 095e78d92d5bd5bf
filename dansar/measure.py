"""Figures computed from converter codes and plate voltages."""

from __future__ import annotations

import math
from typing import Iterable, Sequence

CODES = 1024


def lsb_volts(vref: float) -> float:
    """One LSB of differential input: full scale is 2 vref peak-to-peak."""
    return 2.0 * vref / CODES


def ideal_code(vdiff: float, vref: float) -> int:
    """floor(512 + v / LSB), clipped to the code range."""
    code = math.floor(CODES // 2 + vdiff / lsb_volts(vref))
    return min(max(code, 0), CODES - 1)


def code_centre(code: int, vref: float) -> float:
    """Differential input at the centre of a code."""
    return (code + 0.5 - CODES // 2) * lsb_volts(vref)


def _finite_codes(codes: Iterable[float]) -> list[float]:
    values = [float(code) for code in codes]
    if not values:
        raise ValueError("no codes")
    for value in values:
        if not math.isfinite(value) or not 0 <= value <= CODES - 1 or value != int(value):
            raise ValueError(f"not a converter code: {value!r}")
    return values


def code_error(codes: Sequence[float], ideal: Sequence[int]) -> int:
    """Largest |code - ideal code| over paired conversions."""
    measured = _finite_codes(codes)
    expected = _finite_codes(ideal)
    if len(measured) != len(expected):
        raise ValueError(f"{len(measured)} codes for {len(expected)} inputs")
    return int(max(abs(m - e) for m, e in zip(measured, expected)))


def mean_shift(quiet: Sequence[float], disturbed: Sequence[float]) -> float:
    """|mean of the disturbed codes - mean of the quiet codes|, in LSB."""
    a = _finite_codes(quiet)
    b = _finite_codes(disturbed)
    return abs(sum(b) / len(b) - sum(a) / len(a))


def rms_spread(codes: Sequence[float]) -> float:
    """Rms deviation of the codes from their own mean, in LSB."""
    values = _finite_codes(codes)
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def plate_step_lsb(before: float, after: float, gain: float, vref: float) -> float:
    """A differential plate step in input LSB, given the array's attenuation."""
    for value in (before, after, gain, vref):
        if not math.isfinite(value):
            raise ValueError(f"not a number: {value!r}")
    if gain <= 0 or vref <= 0:
        raise ValueError(f"attenuation {gain} and vref {vref} must be positive")
    return (after - before) / (gain * lsb_volts(vref))


def largest_magnitude(values: Iterable[float]) -> float:
    """The value of largest magnitude, sign dropped."""
    items = [float(v) for v in values]
    if not items or not all(math.isfinite(v) for v in items):
        raise ValueError(f"no finite values in {items!r}")
    return max(abs(v) for v in items)
