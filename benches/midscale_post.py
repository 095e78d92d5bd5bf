"""Ripple figures from the mid-scale deck's codes: eight quiet conversions, then eight rippled."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dansar import measure  # noqa: E402

CONVERSIONS = 16
LINE = re.compile(r"^conversion\s+(\d+)\s+code\s+(\S+)\s*$")


def read_codes(log: Path) -> list[float]:
    codes: dict[int, float] = {}
    for line in log.read_text().splitlines():
        found = LINE.match(line.strip().strip('"'))
        if found:
            codes[int(found.group(1))] = float(found.group(2))
    missing = [k for k in range(CONVERSIONS) if k not in codes]
    if missing:
        raise ValueError(f"no code for conversions {missing} in {log}")
    return [codes[k] for k in range(CONVERSIONS)]


def main() -> int:
    codes = read_codes(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    quiet, rippled = codes[:8], codes[8:]
    print("quiet codes: " + " ".join(f"{c:g}" for c in quiet))
    print("rippled codes: " + " ".join(f"{c:g}" for c in rippled))
    print(f"ripple_shift_lsb = {measure.mean_shift(quiet, rippled):.4f}")
    print(f"ripple_spread_lsb = {measure.rms_spread(rippled):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
