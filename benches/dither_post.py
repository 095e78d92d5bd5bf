"""Dithered ripple figures: four inputs converted quiet, then the same four rippled."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dansar import measure  # noqa: E402

INPUTS = 4


def main() -> int:
    codes = measure.conversion_codes(Path(os.environ["SIGNOFF_DIR"]) / "run.log", 2 * INPUTS)
    quiet, rippled = codes[:INPUTS], codes[INPUTS:]
    print("quiet codes: " + " ".join(f"{c:g}" for c in quiet))
    print("rippled codes: " + " ".join(f"{c:g}" for c in rippled))
    print(f"dither_shift_lsb = {measure.mean_shift(quiet, rippled):.4f}")
    print(f"dither_change_lsb = {measure.rms_change(quiet, rippled):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
