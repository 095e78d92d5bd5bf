"""Trim bench: the production trim on transistors, residuals on the plates, DC codes."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dansar import measure, trim  # noqa: E402
from dansar.converter import dc_inputs, from_signoff  # noqa: E402

# cal_count of the frame that reads the packet: ten cells fired on P, nothing flipped
PACKET_PROBE = 20


def main() -> int:
    began = time.monotonic()
    converter = from_signoff(ROOT, needs_bias=True)
    try:
        result = trim.trim(converter.measure, converter.write)
        print(f"offset_half_counts = {result.offset_half_counts:g}")
        for bit in trim.BITS:
            low, high = result.flips[bit]
            print(f"count_bit{bit} = {result.counts[bit]}")
            print(f"flips_bit{bit}: {low:g} and {high:g} half counts")
        print(f"trim_frames = {result.measurements}")

        # each trimmed bit flipped with nothing added, plates read just before the strobe
        steps = {bit: converter.trim_frame(bit, 0, 0, plates=True)[1] for bit in trim.BITS}
        _, packet_step = converter.trim_frame(None, 0, PACKET_PROBE, plates=True)

        ideal, inputs = dc_inputs(converter.vref)
        codes, gain = converter.convert(inputs)
        for code, expected in zip(codes, ideal):
            print(f"dc_code_{expected} = {code}")
        print(f"array_gain = {gain:.6g}")

        residuals = []
        for bit in trim.BITS:
            residual = measure.plate_step_lsb(0.0, steps[bit], gain, converter.vref)
            residuals.append(residual)
            print(f"residual_bit{bit}_lsb = {residual:.4f}")
        print(f"residual_lsb = {measure.largest_magnitude(residuals):.4f}")

        # the packet lowers the P plate, so the step is negative
        packet = -measure.plate_step_lsb(0.0, packet_step, gain, converter.vref) / (PACKET_PROBE / 2)
        offset = result.offset_half_counts * packet / 2
        print(f"packet_lsb = {packet:.4f}")
        print(f"offset_lsb = {offset:.3f}")
        print(f"dc_error_lsb = {measure.code_error(codes, ideal)}")
        print(f"dc_error_offset_removed_lsb = {measure.code_error_offset_removed(codes, ideal, offset):.2f}")
        print(f"simulated_us = {converter.now() * 1e6:.1f}")
    finally:
        converter.close()
    print(f"bench_minutes = {(time.monotonic() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
