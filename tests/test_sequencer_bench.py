import importlib.util
import sys
from pathlib import Path

import pytest

from dansar.sequencer import trim_half_counts, trim_phases, trim_states

ROOT = Path(__file__).resolve().parent.parent
SHORT_LOG = (ROOT / "tests" / "cases" / "sequencer_short.log").read_text()


def load_bench():
    spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def edit(text, line_start, old, new):
    """Replace old by new in the one line that starts with line_start."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(line_start)]
    assert len(hits) == 1 and old in lines[hits[0]]
    lines[hits[0]] = lines[hits[0]].replace(old, new)
    return "\n".join(lines) + "\n"


def failures(text):
    return bench.compare(bench.parse_log(text))


# Trim rule

def test_trim_states_flip_the_bit_against_the_smaller_ones():
    assert trim_states(1, 0) == (0b000_0111_1111, 0b000_1000_0000)
    assert trim_states(1, 1) == (0b000_1000_0000, 0b000_0111_1111)
    assert trim_states(4, 0) == (1023, 1024)
    assert trim_states(7, 1) == (0, 0)


def test_trim_difference_is_dr1_rule_with_cal_dir_sign():
    counts = [3, 0, 0, 0, 0]
    assert trim_half_counts(counts, 1, 0, 0) == -6
    assert trim_half_counts(counts, 1, 1, 0) == 6
    assert trim_half_counts(counts, 1, 0, 7) == 1
    assert trim_half_counts(counts, 1, 1, 7) == -1
    assert trim_half_counts([-16, -16, -16, -16, 15], 4, 0, 63) == 221


def test_trim_phases_split_over_31_cells():
    assert trim_phases(221) == [(31, 1), (31, 0), (31, 0), (17, 0)]
    assert trim_phases(-94) == [(31, 0), (16, 0)]
    assert trim_phases(62) == [(31, 0)]
    assert trim_phases(-1) == [(0, 1)]
    assert trim_phases(0) == [(0, 0)]


@pytest.mark.parametrize("select, direction, cal_count", [(8, 0, 0), (1, 2, 0), (1, 0, 64), (1, 0, -65)])
def test_trim_rule_rejects_bad_inputs(select, direction, cal_count):
    with pytest.raises(ValueError):
        trim_half_counts([0] * 5, select, direction, cal_count)


# Log and comparison

def test_short_log_passes():
    log = bench.parse_log(SHORT_LOG)
    assert [record.kind for record in log.records] == ["conversion", "frame"]
    assert len(log.records[0].cycles) == 16 and len(log.records[1].cycles) == 6
    assert (log.passed, log.failed, len(log.resets)) == (2, 0, 1)
    assert bench.compare(log) == []


def test_counts_and_signed_fields_decode():
    assert bench.counts_of(541200) == [-16, -16, -16, -16, 0]
    assert bench.signed(127, 7) == -1
    assert bench.signed(63, 7) == 63


@pytest.mark.parametrize("line_start, old, new, check", [
    ("cycle 3 ", "firen=31", "firen=30", "fired counts by the accumulation rule"),
    ("cycle 2 ", "firep=15 firen=0", "firep=0 firen=15", "fired counts by the accumulation rule"),
    ("cycle 14 ", "code=340", "code=341", "code held to the next conversion"),
    ("cycle 4 ", "dacp=768 dacn=1279", "dacp=640 dacn=1407", "DAC states from the decisions"),
    ("cycle 13 ", "valid=0", "valid=1", "valid in cycle 12 alone"),
    ("cycle 7 ", "edge_enables=0", "edge_enables=4", "DR-6: no enable at the rising edge"),
])
def test_conversion_fault_is_one_failure(line_start, old, new, check):
    head, frame = SHORT_LOG.split("record frame")
    broken = edit(head, line_start, old, new) + "record frame" + frame
    messages = failures(broken)
    assert len(messages) == 1 and check in messages[0]


@pytest.mark.parametrize("line_start, old, new, check", [
    ("cycle 2 ", "firen=31 halfp=0 halfn=1", "firen=31 halfp=1 halfn=0", "fired half counts by the trim rule"),
    ("cycle 4 ", "firen=15", "firen=16", "fired half counts by the trim rule"),
    ("cycle 5 ", "cal_out=1", "cal_out=0", "cal_out from the strobe"),
    ("cycle 2 ", "dacp=1023 dacn=1024", "dacp=1024 dacn=1023", "S0 then S1"),
])
def test_frame_fault_is_one_failure(line_start, old, new, check):
    head, frame = SHORT_LOG.split("record frame")
    broken = head + "record frame" + edit(frame, line_start, old, new)
    messages = failures(broken)
    assert len(messages) == 1 and check in messages[0]


def test_code_against_the_decisions():
    head, frame = SHORT_LOG.split("record frame")
    messages = failures(head.replace("code=340", "code=341") + "record frame" + frame)
    assert len(messages) == 1 and "code from the decisions" in messages[0]
    assert "decisions give 340" in messages[0]


def test_reversed_frame_read_as_forward_fails():
    head, frame = SHORT_LOG.split("record frame")
    forward = frame.replace("cal_dir=1", "cal_dir=0")
    messages = failures(head + "record frame" + forward)
    assert any("fired half counts by the trim rule" in message for message in messages)


def test_cal_out_change_between_records_fails():
    head, frame = SHORT_LOG.split("record frame")
    lines = frame.splitlines()
    lines[1:6] = [line.replace("cal_out=0", "cal_out=1") for line in lines[1:6]]
    messages = failures(head + "record frame" + "\n".join(lines) + "\n")
    assert len(messages) == 1 and "cal_out changed from 0 to 1" in messages[0]


def test_unknown_output_fails_the_record():
    head, frame = SHORT_LOG.split("record frame")
    messages = failures(edit(head, "cycle 5 ", "firen=9", "firen=x") + "record frame" + frame)
    assert any("no unknown output" in message for message in messages)


@pytest.mark.parametrize("broken", [
    "",
    SHORT_LOG.replace("done\n", ""),
    SHORT_LOG.replace("checks passed=2 failed=0\n", ""),
    SHORT_LOG.split("end complete")[0],
    SHORT_LOG.replace("cycle 9 ", "cycle 10 ", 1),
    SHORT_LOG.replace("dacp=680", "dacp=6a0", 1),
    SHORT_LOG.replace(" comp_en=1", "", 1),
    SHORT_LOG.replace("record frame", "record trim", 1),
    SHORT_LOG + "cycle 0\n",
    SHORT_LOG.split("record frame")[0] + "checks passed=2 failed=0\ndone\n",
])
def test_garbled_or_truncated_log_fails(broken):
    with pytest.raises(bench.LogError):
        bench.parse_log(broken)


def test_testbench_failures_count(monkeypatch, capsys, tmp_path):
    text = SHORT_LOG.replace("checks passed=2 failed=0", "FAIL 1 ns: planted\nchecks passed=1 failed=1")
    monkeypatch.setattr(bench, "run_testbench", lambda folder: text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 1"


def test_missing_source_fails_without_a_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(bench, "SOURCES", ("rtl/no_such_file.sv", "rtl/sar_sequencer.sv"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_whole_bench_runs_clean(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "failures = 0"
    assert "0 failed" in out and "conversions" in out
