"""Sequencer bench: tb_selfcheck in Icarus, its log checked against dansar.sequencer."""

from __future__ import annotations

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dansar import sequencer as rules  # noqa: E402

SOURCES = ("rtl/tb_selfcheck.sv", "rtl/sar_sequencer.sv")
TOP = "tb_selfcheck"

CYCLE_KEYS = (
    "rst_n", "cal_en", "trim", "cal_bit", "cal_dir", "cal_count", "edge_enables", "fall_enables",
    "sample", "track", "dacp", "dacn", "firep", "firen", "halfp", "halfn", "comp_en", "code",
    "valid", "cal_out", "decision",
)
RESET_KEYS = ("sample", "track", "dacp", "dacn", "firep", "firen", "halfp", "halfn", "comp_en", "valid")
KINDS = ("conversion", "frame")
OUTPUT_KEYS = CYCLE_KEYS[CYCLE_KEYS.index("edge_enables"):]

# An output with x or z bits, which no expected value equals
UNKNOWN = -1
STATE_MASK = (1 << rules.STATE_BITS) - 1
LAST_TRIAL = 11
RESULT = 12
CONVERSION_CYCLES = 16


class LogError(ValueError):
    """The log is garbled, truncated or holds nothing to compare."""


@dataclass
class Record:
    kind: str
    name: str
    cycles: list[dict] = field(default_factory=list)
    complete: bool = False
    reset: bool = False


@dataclass
class Reset:
    name: str
    values: dict


@dataclass
class Log:
    records: list[Record]
    resets: list[Reset]
    passed: int
    failed: int
    messages: list[str]


def parse_values(tokens: list[str], keys: tuple[str, ...], line_number: int) -> dict:
    values = {}
    for token in tokens:
        key, equals, text = token.partition("=")
        if not equals or key not in keys or key in values:
            raise LogError(f"line {line_number}: unexpected field {token!r}")
        if key == "decision" and text == "-":
            values[key] = None
        elif text.isdigit():
            values[key] = int(text)
        elif text and all(character in "0123456789xXzZ" for character in text):
            values[key] = UNKNOWN
        else:
            raise LogError(f"line {line_number}: {key} = {text!r} is not a number")
    if set(values) != set(keys):
        raise LogError(f"line {line_number}: missing {sorted(set(keys) - set(values))}")
    return values


def parse_log(text: str) -> Log:
    records: list[Record] = []
    resets: list[Reset] = []
    messages: list[str] = []
    current: Record | None = None
    summary: tuple[int, int] | None = None
    done = False

    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if done:
            raise LogError(f"line {line_number}: output after the end of the run")
        head = words[0]

        if head == "record":
            if current is not None or len(words) < 3 or words[1] not in KINDS:
                raise LogError(f"line {line_number}: bad record start {line!r}")
            current = Record(words[1], " ".join(words[2:]))
        elif head == "cycle":
            if current is None or len(words) < 2 or words[1] != str(len(current.cycles)):
                raise LogError(f"line {line_number}: cycle out of order {line!r}")
            current.cycles.append(parse_values(words[2:], CYCLE_KEYS, line_number))
        elif head == "end":
            if current is None or len(words) != 2 or words[1] not in ("complete", "aborted"):
                raise LogError(f"line {line_number}: bad record end {line!r}")
            if not current.cycles:
                raise LogError(f"line {line_number}: record {current.name!r} has no cycle")
            current.complete = words[1] == "complete"
            records.append(current)
            current = None
        elif head == "reset":
            named = [word for word in words[1:] if "=" not in word]
            values = parse_values(words[1 + len(named):], RESET_KEYS, line_number)
            resets.append(Reset(" ".join(named), values))
            if current is not None:
                current.reset = True
        elif head in ("FAIL", "FAIL:"):
            messages.append(line.strip())
        elif head == "checks" and summary is None:
            fields = parse_values(words[1:], ("passed", "failed"), line_number)
            summary = (fields["passed"], fields["failed"])
        elif head == "done" and len(words) == 1:
            done = True
        else:
            raise LogError(f"line {line_number}: unexpected line {line!r}")

    if current is not None or summary is None or not done:
        raise LogError("the log ends before the testbench finished")
    kinds = {record.kind for record in records if record.complete}
    if kinds != set(KINDS) or not resets:
        raise LogError("the log holds no complete conversion, frame or reset to compare")
    return Log(records, resets, summary[0], summary[1], messages)


def signed(value: int, width: int) -> int:
    if not 0 <= value < 1 << width:
        raise LogError(f"{value} is not a {width}-bit word")
    return value - (1 << width) if value >> (width - 1) else value


def counts_of(trim: int) -> list[int]:
    """Five signed 5-bit counts of trim[24:0], bit 5 first."""
    if not 0 <= trim < 1 << 25:
        raise LogError(f"trim {trim} is not a 25-bit word")
    return [signed(trim >> (5 * index) & 31, 5) for index in range(5)]


def enables_of(cells: int, half: int, half_counts: int) -> tuple[int, int, int, int]:
    """(firep, firen, halfp, halfn) that fire cells and a half cell on the side of the sign."""
    return (cells, 0, half, 0) if half_counts >= 0 else (0, cells, 0, half)


def fired(cycle: dict) -> tuple[int, int, int, int]:
    return cycle["firep"], cycle["firen"], cycle["halfp"], cycle["halfn"]


class Checks:
    """Named checks of one record; each check fails at most once."""

    def __init__(self, record_name: str):
        self.record_name = record_name
        self.failed: dict[str, str] = {}

    def expect(self, condition: bool, check: str, detail: str = "") -> None:
        if not condition and check not in self.failed:
            self.failed[check] = detail

    def messages(self) -> list[str]:
        return [f"{self.record_name}: {check} {detail}".rstrip() for check, detail in self.failed.items()]


def check_common(checks: Checks, record: Record, cycles: list[dict]) -> None:
    first = record.cycles[0]
    for index, cycle in enumerate(cycles):
        where = f"(cycle {index})"
        checks.expect(all(cycle[key] != UNKNOWN for key in OUTPUT_KEYS), "no unknown output", where)
        checks.expect(cycle["rst_n"] == 1, "out of reset", where)
        checks.expect(cycle["dacn"] == ~cycle["dacp"] & STATE_MASK, "dacn is the complement of dacp", where)
        checks.expect(cycle["edge_enables"] == 0, "DR-6: no enable at the rising edge", where)
        checks.expect(cycle["fall_enables"] == 0, "DR-6: enables low after the falling edge", where)
        checks.expect(cycle["firep"] == 0 or cycle["firen"] == 0, "one side fires", where)
        checks.expect(cycle["cal_out"] == first["cal_out"], "cal_out held", where)


def check_conversion(record: Record) -> list[str]:
    checks = Checks(f"conversion {record.name}")
    cycles = record.cycles
    first = cycles[0]
    counts = counts_of(first["trim"])
    if record.complete:
        checks.expect(len(cycles) == CONVERSION_CYCLES, "16 cycles", f"({len(cycles)})")
    cycles = cycles[:CONVERSION_CYCLES]
    checks.expect(first["cal_en"] == 0, "cal_en low at cycle 0")
    check_common(checks, record, cycles)

    for index, cycle in enumerate(cycles):
        where = f"(cycle {index})"
        checks.expect(cycle["sample"] == (index <= 1) and cycle["track"] == (index <= 1),
                      "sample and track in cycles 0 and 1", where)
        checks.expect(cycle["comp_en"] == (2 <= index <= LAST_TRIAL), "comp_en in cycles 2 to 11", where)
        checks.expect((cycle["decision"] is not None) == (2 <= index <= LAST_TRIAL), "strobes", where)
        checks.expect(cycle["halfp"] == 0 and cycle["halfn"] == 0, "no half cell in a conversion", where)
        if index < RESULT:
            checks.expect(cycle["valid"] == 0 and cycle["code"] == first["code"], "code held, valid low", where)

    decisions = [cycle["decision"] for cycle in cycles[2:LAST_TRIAL + 1]]
    if any(decision not in (0, 1) for decision in decisions):
        return checks.messages()

    # The trial of each cycle follows the decisions of the cycles before it
    states = [0, 0]
    if decisions:
        states += rules.conversion_states(decisions[:-1])
    complete = len(cycles) == CONVERSION_CYCLES
    if complete:
        code = rules.code_of(decisions)
        states += [code << 1] * (CONVERSION_CYCLES - RESULT)
        steps = [0, 0] + rules.fired_steps(counts, decisions) + [0] * (CONVERSION_CYCLES - RESULT - 1)
        checks.expect(cycles[RESULT]["code"] == code, "code from the decisions",
                      f"(logged {cycles[RESULT]['code']}, decisions give {code})")
        for index in range(RESULT, CONVERSION_CYCLES):
            checks.expect(cycles[index]["valid"] == (index == RESULT), "valid in cycle 12 alone", f"(cycle {index})")
            checks.expect(cycles[index]["code"] == cycles[RESULT]["code"], "code held to the next conversion",
                          f"(cycle {index})")
    else:
        totals = [rules.total_count(counts, state) for state in states]
        steps = [0, 0] + [after - before for before, after in zip([0] + totals[2:], totals[2:])]

    for index, cycle in enumerate(cycles[:len(states)]):
        checks.expect(cycle["dacp"] == states[index], "DAC states from the decisions",
                      f"(cycle {index}: {cycle['dacp']}, expected {states[index]})")
        expected = enables_of(abs(steps[index]), 0, steps[index])
        checks.expect(fired(cycle) == expected, "fired counts by the accumulation rule",
                      f"(cycle {index}: {fired(cycle)}, expected {expected})")
    return checks.messages()


def check_frame(record: Record) -> list[str]:
    checks = Checks(f"frame {record.name}")
    cycles = record.cycles
    first = cycles[0]
    counts = counts_of(first["trim"])
    select, direction = first["cal_bit"], first["cal_dir"]
    start, target = rules.trim_states(select, direction)
    checks.expect(first["cal_en"] == 1, "cal_en high at cycle 0")

    phases: list[tuple[int, int]] = []
    half_counts = 0
    strobe = None
    if len(cycles) > rules.SWITCH_CYCLE:
        cal_count = signed(cycles[rules.SWITCH_CYCLE]["cal_count"], 7)
        half_counts = rules.trim_half_counts(counts, select, direction, cal_count)
        phases = rules.trim_phases(half_counts)
        strobe = rules.SWITCH_CYCLE + len(phases) - 1

    body = cycles
    if record.complete:
        checks.expect(strobe is not None and len(cycles) == strobe + 2, "decision edge after the last phase",
                      f"({len(cycles)} cycles, {half_counts} half counts)")
        body = cycles[:-1]
    check_common(checks, record, body)

    for index, cycle in enumerate(body):
        where = f"(cycle {index})"
        checks.expect(cycle["sample"] == (index < rules.SAMPLE_CYCLES) and cycle["track"] == 0,
                      "sample in cycles 0 and 1, track low", where)
        state = start if index < rules.SWITCH_CYCLE else target
        checks.expect(cycle["dacp"] == state, "S0 then S1", f"(cycle {index}: {cycle['dacp']}, expected {state})")
        phase = index - rules.SWITCH_CYCLE
        expected = enables_of(*phases[phase], half_counts) if 0 <= phase < len(phases) else (0, 0, 0, 0)
        checks.expect(fired(cycle) == expected, "fired half counts by the trim rule",
                      f"(cycle {index}: {fired(cycle)}, expected {expected} of {half_counts})")
        checks.expect(cycle["comp_en"] == (index == strobe), "strobe after the last phase", where)
        checks.expect(cycle["valid"] == 0 and cycle["code"] == first["code"], "code held, valid low", where)

    if record.complete and strobe is not None and len(cycles) == strobe + 2:
        decision = cycles[strobe]["decision"]
        last = cycles[-1]
        checks.expect(decision is not None and last["cal_out"] == decision, "cal_out from the strobe",
                      f"(decision {decision}, cal_out {last['cal_out']})")
        checks.expect(last["sample"] == 1 and last["comp_en"] == 0 and last["edge_enables"] == 0,
                      "next frame starts at the decision edge")
    return checks.messages()


def check_reset(reset: Reset) -> list[str]:
    checks = Checks(f"reset {reset.name}")
    values = reset.values
    checks.expect(values["sample"] == 1 and values["track"] == 1, "sample and track high")
    checks.expect(values["dacp"] == 0 and values["dacn"] == STATE_MASK, "array cleared")
    checks.expect(values["firep"] == values["firen"] == values["halfp"] == values["halfn"] == 0,
                  "enables cleared at once")
    checks.expect(values["comp_en"] == 0 and values["valid"] == 0, "comp_en and valid low")
    return checks.messages()


def compare(log: Log) -> list[str]:
    """Failed checks of every record and reset, one message each.

    cal_out changes only on a decision edge, so a record starts with the cal_out that the one
    before it ended with, unless a reset came in between.
    """
    messages = []
    previous = None
    for record in log.records:
        messages += check_conversion(record) if record.kind == "conversion" else check_frame(record)
        if previous is not None and not previous.reset:
            before, after = previous.cycles[-1]["cal_out"], record.cycles[0]["cal_out"]
            if before != after:
                messages.append(f"{record.kind} {record.name}: cal_out changed from {before} to {after} "
                                f"after {previous.kind} {previous.name}")
        previous = record
    for reset in log.resets:
        messages += check_reset(reset)
    return messages


def run_testbench(folder: Path) -> str:
    image = folder / f"{TOP}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image),
                    *(str(ROOT / source) for source in SOURCES)], check=True)
    result = subprocess.run(["vvp", "-N", str(image)], check=True, capture_output=True, text=True)
    (folder / "tb_selfcheck.log").write_text(result.stdout)
    return result.stdout


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = parse_log(run_testbench(folder))
    except (subprocess.CalledProcessError, LogError) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1

    messages = compare(log)
    for message in log.messages + messages:
        print(message)
    conversions = sum(record.kind == "conversion" for record in log.records)
    print(f"records compared: {conversions} conversions, {len(log.records) - conversions} frames, "
          f"{len(log.resets)} resets")
    print(f"testbench checks: {log.passed} passed, {log.failed} failed")
    print(f"failures = {log.failed + len(messages)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
