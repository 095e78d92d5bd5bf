"""Ripple figures of the mid-scale deck: one quiet conversion, then eight rippled."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dansar import measure  # noqa: E402

RIPPLED = 8


def main() -> int:
    codes = measure.conversion_codes(Path(os.environ["SIGNOFF_DIR"]) / "run.log", 1 + RIPPLED)
    quiet, rippled = codes[:1], codes[1:]
    print("quiet code: " + " ".join(f"{c:g}" for c in quiet))
    print("rippled codes: " + " ".join(f"{c:g}" for c in rippled))
    print(f"ripple_shift_lsb = {measure.mean_shift(quiet, rippled):.4f}")
    print(f"ripple_spread_lsb = {measure.rms_spread(rippled):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
