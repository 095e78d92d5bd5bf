"""A persistent ngspice session driven through its pipe mode.

The kit is loaded once, and one long transient is stopped, changed and resumed, because
the co-simulated sequencer cannot be restarted inside one ngspice process.
"""

from __future__ import annotations

import queue
import re
import subprocess
import threading
import time
from pathlib import Path
from typing import Optional

MARKER = "@@dansar-done@@"
VALUE = "@@dansar-value@@"

# ngspice reports most failures on lines that start with "Error", and d_cosim reports a
# broken co-simulation only as a port-count warning
FATAL = re.compile(r"^(Error|.*mismatched .* counts|.*can not be reused|Fatal)", re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SessionError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, working in `workdir`."""

    def __init__(self, workdir: Path, log: Optional[Path] = None, timeout_s: float = 900.0):
        self.workdir = Path(workdir)
        self.timeout_s = timeout_s
        (self.workdir / ".spiceinit").write_text(SPICEINIT)
        self.log = open(log, "w") if log else None
        self.process = subprocess.Popen(
            ["ngspice", "-p"],
            cwd=self.workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.lines: "queue.Queue[Optional[str]]" = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self) -> None:
        assert self.process.stdout is not None
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def command(self, *commands: str) -> list[str]:
        """Runs commands and returns what ngspice printed; fails on any error line."""
        assert self.process.stdin is not None
        for line in commands:
            if self.log:
                self.log.write(f"> {line}\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {MARKER}\n")
        self.process.stdin.flush()
        output: list[str] = []
        deadline = time.monotonic() + self.timeout_s
        while True:
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                self.close()
                raise SessionError(f"ngspice gave no answer within {self.timeout_s:.0f} s")
            try:
                line = self.lines.get(timeout=remaining)
            except queue.Empty:
                continue
            if line is None:
                raise SessionError("ngspice ended:\n" + "\n".join(output[-20:]))
            if self.log:
                self.log.write(line + "\n")
                self.log.flush()
            if line.strip() == MARKER:
                break
            output.append(line)
            if FATAL.match(line.strip()):
                self.close()
                raise SessionError(f"ngspice: {line.strip()}")
        return output

    def value(self, expression: str) -> float:
        """Evaluates an ngspice vector expression to one number."""
        output = self.command(f"let dansar_value = {expression}", f"echo {VALUE} $&dansar_value")
        for line in output:
            if line.startswith(VALUE):
                fields = line.split()
                if len(fields) == 2:
                    try:
                        return float(fields[1])
                    except ValueError:
                        break
        raise SessionError(f"no value for {expression!r}: {output[-5:]}")

    def now(self) -> float:
        return self.value("time[length(time)-1]")

    def last(self, vector: str) -> float:
        return self.value(f"{vector}[length(time)-1]")

    def at(self, vector: str, when: float) -> float:
        """The value of a saved vector at a past time of the running transient."""
        output = self.command(f"meas tran dansar_at find {vector} at={when:.12g}",
                              f"echo {VALUE} $&dansar_at")
        for line in output:
            if line.startswith(VALUE):
                try:
                    return float(line.split()[1])
                except (IndexError, ValueError):
                    break
        raise SessionError(f"no value of {vector} at {when}: {output[-5:]}")

    def close(self) -> None:
        if self.process.poll() is None:
            try:
                assert self.process.stdin is not None
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired, BrokenPipeError):
                self.process.kill()
        if self.log:
            self.log.close()
            self.log = None
