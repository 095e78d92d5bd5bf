"""Figures computed from converter codes and plate voltages."""

from __future__ import annotations

import math
import re
from pathlib import Path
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


def code_error_offset_removed(codes: Sequence[float], ideal: Sequence[int], offset_lsb: float) -> float:
    """Largest |code - ideal code + offset| over paired conversions.

    A comparator offset of `offset_lsb` at the input (positive raises every threshold)
    lowers each code by about that much, so adding it back leaves the trim chain's share.
    """
    measured = _finite_codes(codes)
    expected = _finite_codes(ideal)
    if len(measured) != len(expected):
        raise ValueError(f"{len(measured)} codes for {len(expected)} inputs")
    if not math.isfinite(offset_lsb):
        raise ValueError(f"offset {offset_lsb!r} is not a number")
    return max(abs(m - e + offset_lsb) for m, e in zip(measured, expected))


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


def rms_change(quiet: Sequence[float], disturbed: Sequence[float]) -> float:
    """Rms of the per-input code change, disturbed less quiet, over paired conversions."""
    a = _finite_codes(quiet)
    b = _finite_codes(disturbed)
    if len(a) != len(b):
        raise ValueError(f"{len(b)} disturbed codes for {len(a)} quiet ones")
    return math.sqrt(sum((y - x) ** 2 for x, y in zip(a, b)) / len(a))


CONVERSION_LINE = re.compile(r"^conversion\s+(\d+)\s+code\s+(\S+)\s*$")


def conversion_codes(log: Path, count: int) -> list[float]:
    """Codes that a deck echoed as 'conversion K code C', for K from 0 to count - 1."""
    codes: dict[int, float] = {}
    for line in Path(log).read_text().splitlines():
        found = CONVERSION_LINE.match(line.strip().strip('"'))
        if found:
            codes[int(found.group(1))] = float(found.group(2))
    missing = [k for k in range(count) if k not in codes]
    if missing:
        raise ValueError(f"no code for conversions {missing} in {log}")
    return [codes[k] for k in range(count)]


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
