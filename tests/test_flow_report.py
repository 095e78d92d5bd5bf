import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ROUTE_DRC = """violation type: Short
\tsrcs: net:_0412_ net:VGND
\tbbox = ( 41.17, 52.55 ) - ( 41.31, 52.69 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_0588_ net:firep[2]
\tbbox = ( 60.2, 13.4 ) - ( 60.34, 13.54 ) on Layer met2
violation type: Cut Spacing
\tsrcs: net:clknet_3_1__leaf_clk
\tbbox = ( 12.0, 80.1 ) - ( 12.15, 80.25 ) on Layer via
"""

LYRDB_ITEM = """  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>sar_sequencer</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (1,2;1,3)/(1.1,2;1.1,3)</value>
   </values>
  </item>
"""


def lyrdb(items):
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n </categories>\n"
            f" <items>\n{LYRDB_ITEM * items} </items>\n</report-database>\n")


# Route DRC report

def test_route_drc_counts_markers():
    assert flow_report.route_drc_count(ROUTE_DRC) == 3
    assert flow_report.route_drc_count(ROUTE_DRC + ROUTE_DRC) == 6


def test_empty_route_drc_is_clean():
    assert flow_report.route_drc_count("") == 0


def test_garbled_route_drc_fails():
    with pytest.raises(ReportError):
        flow_report.route_drc_count("[ERROR DRT-0001] routing stopped\n")


# KLayout DRC report

def test_klayout_drc_counts_items():
    assert flow_report.klayout_drc_count(lyrdb(2)) == 2
    assert flow_report.klayout_drc_count(lyrdb(0)) == 0


@pytest.mark.parametrize("text", ["", "<report-database><categories/>", "<html><items/></html>",
                                  "<report-database><categories/></report-database>"])
def test_garbled_klayout_drc_fails(text):
    with pytest.raises(ReportError):
        flow_report.klayout_drc_count(text)


# Slack reports

@pytest.mark.parametrize("text, worst", [
    ("setup_slack_ns 184.7274\nhold_slack_ns 0.6112\n", 0.6112),
    ("hold_slack_ns 0.6112\nsetup_slack_ns 184.7274\n", 0.6112),
    ("setup_slack_ns -0.3000\nhold_slack_ns 0.1500\n", -0.3),
    ("hold_slack_ns 0.1500\nsetup_slack_ns -0.3000\n", -0.3),
    ("setup_slack_ns 0.2500\nhold_slack_ns -0.0500\n", -0.05),
    ("hold_slack_ns -0.0500\nsetup_slack_ns 0.2500\n", -0.05),
])
def test_worst_slack_takes_the_smaller(text, worst):
    assert flow_report.worst_slack(text) == pytest.approx(worst)


@pytest.mark.parametrize("text", ["", "setup_slack_ns 1.0\n", "hold_slack_ns 1.0\n",
                                  "setup_slack_ns 1.0\nhold_slack_ns INF?\n",
                                  "setup_slack_ns 1.0\nhold_slack_ns 0.5\nhold_slack_ns 0.4\n"])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ReportError):
        flow_report.worst_slack(text)


# Whole run

def write_run(folder, drc=ROUTE_DRC, antenna=0, slew=0):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "6_drc.lyrdb").write_text(lyrdb(1))
    (logs / "5_2_route.json").write_text(json.dumps({flow_report.ANTENNA_METRIC: antenna}))
    finish = {key: 0 for key in flow_report.FINISH_METRICS}
    finish["finish__timing__drv__max_slew"] = slew
    (logs / "6_report.json").write_text(json.dumps(finish))
    return reports, logs


def test_violations_by_source(tmp_path):
    counts = flow_report.violations(*write_run(tmp_path, antenna=2, slew=5))
    assert counts == {"route_drc": 3, "antenna": 2, "klayout_drc": 1,
                      "max_slew": 5, "max_cap": 0, "max_fanout": 0}


def test_missing_report_fails(tmp_path):
    reports, logs = write_run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(ReportError):
        flow_report.violations(reports, logs)


@pytest.mark.parametrize("metrics", ["{", "[]", json.dumps({"other": 1}),
                                     json.dumps({flow_report.ANTENNA_METRIC: "none"}),
                                     json.dumps({flow_report.ANTENNA_METRIC: -1})])
def test_garbled_metrics_fail(tmp_path, metrics):
    reports, logs = write_run(tmp_path)
    (logs / "5_2_route.json").write_text(metrics)
    with pytest.raises(ReportError):
        flow_report.violations(reports, logs)


# Reset test log

RESET_LOG = """case driven samples 2596
case driven unknown_outputs 0
unknown output bit 3 (from the MSB of the output vector)
case unknown_inputs samples 2621
case unknown_inputs unknown_outputs 2
"""


def test_reset_counts_by_case():
    reset_x = load_bench("reset_x")
    assert reset_x.unknown_outputs(RESET_LOG, "driven") == 0
    assert reset_x.unknown_outputs(RESET_LOG, "unknown_inputs") == 2


@pytest.mark.parametrize("log", ["", "case driven samples 2596\n", "case driven unknown_outputs 0\n",
                                 "case driven samples 0\ncase driven unknown_outputs 0\n",
                                 "case unknown_inputs samples 5\ncase unknown_inputs unknown_outputs 0\n"])
def test_reset_without_a_result_fails(log):
    reset_x = load_bench("reset_x")
    with pytest.raises(ValueError):
        reset_x.unknown_outputs(log, "driven")


# Reset testbench on the sequencer and on copies with a reset left out

@pytest.mark.parametrize("removed, unknown", [(None, 0), ("code         <= '0;", 10),
                                              ("cal_out      <= 1'b0;", 1)])
def test_reset_testbench_counts_unreset_outputs(tmp_path, removed, unknown):
    reset_x = load_bench("reset_x")
    source = (ROOT / "rtl" / "sar_sequencer.sv").read_text()
    if removed:
        assert removed in source
        source = source.replace(removed, "")
    copy = tmp_path / "sar_sequencer.sv"
    copy.write_text(source)
    counts = reset_x.run([ROOT / "rtl" / "tb_reset.sv", copy], tmp_path / "build")
    assert counts == {case: unknown for case in reset_x.CASES}


def test_reset_testbench_that_does_not_compile_fails(tmp_path):
    reset_x = load_bench("reset_x")
    broken = tmp_path / "sar_sequencer.sv"
    broken.write_text("module sar_sequencer (input logic clk);\n")
    assert reset_x.run([ROOT / "rtl" / "tb_reset.sv", broken], tmp_path / "build") is None
