"""Flow bench: the sequencer through the stock ORFS flow, with its violations and slack."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow_report as report  # noqa: E402


def main() -> int:
    began = time.monotonic()
    work = ROOT / "build" / "flow"
    run = subprocess.run([str(ROOT / "flow" / "run.sh")], env={**os.environ, "FLOW_WORK": str(work)})
    if run.returncode != 0:
        print(f"flow: run.sh stopped with exit code {run.returncode}", file=sys.stderr)
        return 1

    reports = work / "reports" / "sky130hd" / "sar_sequencer" / "base"
    logs = work / "logs" / "sky130hd" / "sar_sequencer" / "base"
    try:
        counts = report.violations(reports, logs)
        slack = {corner: report.worst_slack(report.read_text(reports / f"slack_{corner}.rpt"))
                 for corner in ("slow", "fast")}
    except report.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for source, count in counts.items():
        print(f"violations_{source} = {count}")
    print(f"violations = {sum(counts.values())}")
    for corner, value in slack.items():
        print(f"slack_{corner}_ns = {value:.4f}")
    print(f"flow_minutes = {(time.monotonic() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
