"""Reset test of the sequencer in Icarus: output bits unknown after reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ("driven", "unknown_inputs")
SOURCES = [ROOT / "rtl" / "tb_reset.sv", ROOT / "rtl" / "sar_sequencer.sv"]

LINE = re.compile(r"^case (\w+) (samples|unknown_outputs) (\d+)\s*$", re.MULTILINE)


def unknown_outputs(log: str, case: str) -> int:
    """Unknown output bits that one case of the testbench reports.

    A case whose lines are missing, or which sampled nothing, raises ValueError.
    """
    found = {key: int(value) for name, key, value in LINE.findall(log) if name == case}
    if "unknown_outputs" not in found or "samples" not in found:
        raise ValueError(f"case {case} reported no result")
    if found["samples"] == 0:
        raise ValueError(f"case {case} sampled no output")
    return found["unknown_outputs"]


def run(sources: list[Path], build: Path) -> dict:
    """Unknown output bits of each case; None when the testbench cannot be built or run."""
    build.mkdir(parents=True, exist_ok=True)
    image = build / "tb_reset.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode != 0:
        print("reset_x: iverilog failed", file=sys.stderr)
        return None

    counts = {}
    for case in CASES:
        simulated = subprocess.run(["vvp", "-N", str(image), f"+case={case}"], capture_output=True, text=True)
        print(simulated.stdout + simulated.stderr, end="")
        if simulated.returncode != 0:
            print(f"reset_x: case {case} did not finish", file=sys.stderr)
            return None
        counts[case] = unknown_outputs(simulated.stdout, case)
    return counts


def main() -> int:
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset_x"))
    counts = run(SOURCES, build)
    if counts is None:
        return 1
    for case, count in counts.items():
        print(f"unknown_outputs_{case} = {count}")
    print(f"unknown_outputs = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
