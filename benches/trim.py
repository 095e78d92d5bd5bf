"""Trim bench: the production trim on transistors, residuals on the plates, DC codes.

Run by signoff as a command bench at each corner and mismatch sample.
"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dansar import measure, trim  # noqa: E402
from dansar.converter import dc_inputs, from_signoff  # noqa: E402


def main() -> int:
    began = time.monotonic()
    converter = from_signoff(ROOT)
    try:
        result = trim.trim(converter.measure, converter.write)
        print(f"offset_half_counts = {result.offset_half_counts:g}")
        for bit in trim.BITS:
            low, high = result.flips[bit]
            print(f"count_bit{bit} = {result.counts[bit]}")
            print(f"flips_bit{bit}: {low:g} and {high:g} half counts")
        print(f"trim_frames = {result.measurements}")

        ideal, inputs = dc_inputs(converter.vref)
        codes, gain = converter.convert(inputs)
        for code, expected in zip(codes, ideal):
            print(f"dc_code_{expected} = {code}")
        print(f"array_gain = {gain:.6g}")
        print(f"dc_error_lsb = {measure.code_error(codes, ideal)}")

        residuals = []
        for bit in trim.BITS:
            _, step = converter.trim_frame(bit, 0, 0, plates=True)
            residual = measure.plate_step_lsb(0.0, step, gain, converter.vref)
            residuals.append(residual)
            print(f"residual_bit{bit}_lsb = {residual:.4f}")
        print(f"residual_lsb = {measure.largest_magnitude(residuals):.4f}")
    finally:
        converter.close()
    print(f"bench_minutes = {(time.monotonic() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
