import contextlib
import importlib.util
import io
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def path_report(arrivals):
    points = [{"pin": pin, "arrival": seconds} for pin, seconds in arrivals]
    return json.dumps({"checks": [{"type": "output_delay", "source_path": points}]})


# ROUTE REPORTS

def test_clean_route():
    assert flow.route_violations(case("flow_route.json"), "") == (0, 0)


def test_route_with_violations():
    assert flow.route_violations(case("flow_route_dirty.json"), case("flow_drc.rpt")) == (1, 2)


def test_drc_report_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route.json"), case("flow_drc.rpt"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_dirty.json"), "")


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    "{\"detailedroute__route__drc_errors\": 0}",
    "{\"detailedroute__route__drc_errors\": \"0\", \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": -1, \"detailedroute__antenna__violating__nets\": 0}",
    "[0, 0]",
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, "")


# SLACK

def test_slack_logs():
    assert flow.parse_slack(case("flow_slack_fast.log")) == {"setup": 7142.2485, "hold": 0.1253}
    assert flow.parse_slack(case("flow_slack_slow.log")) == {"setup": 7141.3972, "hold": 0.2970}


def test_negative_slack():
    assert flow.parse_slack("setup_ns -0.0500\nhold_ns -1.2000\n") == {"setup": -0.05, "hold": -1.2}


@pytest.mark.parametrize("text", [
    "",
    "setup_ns 1.0\n",
    "setup_ns 1.0\nhold_ns\n",
    "setup_ns 1.0\nhold_ns x\n",
    "setup_ns 1.0\nhold_ns 0.5 ns\n",
    "setup_ns 1.0\nhold_ns 0.5\nhold_ns 0.4\n",
    "setup_ns 100000000000000000000000000000.0000\nhold_ns 0.5\n",
    "setup_ns inf\nhold_ns 0.5\n",
])
def test_bad_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_worst_slack_in_either_order():
    assert flow.worst_slack({"slow": {"setup": 5.0, "hold": 0.3}, "fast": {"setup": 4.0, "hold": 0.1}}) == 0.1
    assert flow.worst_slack({"fast": {"hold": 0.1, "setup": 4.0}, "slow": {"hold": 0.3, "setup": 5.0}}) == 0.1
    assert flow.worst_slack({"slow": {"setup": -2.0, "hold": 0.3}, "fast": {"setup": 4.0, "hold": -1.0}}) == -2.0
    assert flow.worst_slack({"fast": {"setup": 4.0, "hold": -1.0}, "slow": {"setup": -2.0, "hold": 0.3}}) == -2.0
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


# DELAY LINE

def test_taps_log():
    cells, taps = flow.parse_taps(case("flow_taps.log"))
    assert cells == 10
    assert taps[0] == "tap_0/X"
    assert taps[-1] == "line[5].stage[1].delay/X"
    assert len(taps) == 6


@pytest.mark.parametrize("text", ["", "tap tap_0/X\n", "delay cells 2\ntap tap_0/X\n",
                                  "delay cells x\ntap tap_0/X\ntap d/X\n"])
def test_bad_taps_log_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_taps(text)


def test_arrivals_in_ns_and_tap_order():
    report = path_report([("clk", 0.0), ("tap_0/A", 0.1e-9), ("tap_0/X", 0.2e-9),
                          ("d1/X", 1.2e-9), ("d2/X", 2.7e-9), ("park_l", 2.9e-9)])
    arrivals = flow.tap_arrivals(report, ["tap_0/X", "d1/X", "d2/X"])
    assert arrivals == pytest.approx([0.2, 1.2, 2.7])
    assert flow.tap_delays(arrivals) == pytest.approx([1.0, 1.5])


def test_arrivals_of_a_routed_line():
    _, taps = flow.parse_taps(case("flow_taps.log"))
    arrivals = flow.tap_arrivals(case("flow_taps_rise_min.json"), taps)
    assert arrivals[0] == pytest.approx(0.386, abs=0.001)
    assert flow.tap_delays(arrivals) == pytest.approx([0.484, 0.483, 0.482, 0.487, 0.483], abs=0.001)


def test_bad_path_reports_fail():
    report = path_report([("tap_0/X", 0.2e-9), ("d1/X", 1.2e-9)])
    with pytest.raises(flow.FlowError):
        flow.tap_arrivals(report, ["tap_0/X", "d2/X"])
    with pytest.raises(flow.FlowError):
        flow.tap_arrivals("No paths found.", ["tap_0/X"])
    with pytest.raises(flow.FlowError):
        flow.tap_arrivals(json.dumps({"checks": []}), ["tap_0/X"])
    twice = path_report([("tap_0/X", 0.2e-9), ("tap_0/X", 0.3e-9)])
    with pytest.raises(flow.FlowError):
        flow.tap_arrivals(twice, ["tap_0/X"])
    with pytest.raises(flow.FlowError):
        flow.tap_delays([0.2, 1.2, 1.1])


def test_tap_figures_take_the_worst_edge_in_either_order():
    long_rise = {"rise": [0.0, 1.3, 2.4], "fall": [0.0, 1.2, 2.5]}
    short_fall = {"rise": [0.0, 0.5, 1.1], "fall": [0.0, 0.6, 1.0]}
    expected = {
        "slow_tap1_ns": 1.3, "slow_tap2_ns": 1.3,
        "fast_tap1_ns": 0.5, "fast_tap2_ns": 0.4,
        "slow_sequence_ns": 2.5,
    }
    for late, early in ((long_rise, short_fall),
                        (dict(reversed(long_rise.items())), dict(reversed(short_fall.items())))):
        figures = flow.tap_figures(late, early)
        assert figures == pytest.approx(expected)
    with pytest.raises(flow.FlowError):
        flow.tap_figures({"rise": [0.0, 1.0, 2.0]}, {"rise": [0.0, 1.0]})


# KEPT CELLS

def test_routed_netlist_keeps_cells_and_registers():
    assert flow.check_kept(case("flow_synth.v"), case("flow_final.v")) == 35


def test_resized_delay_cell_fails():
    final = case("flow_final.v").replace(
        "sg13g2_dlygate4sd3_1 \\line[3].stage[0].delay", "sg13g2_dlygate4sd3_2 \\line[3].stage[0].delay")
    assert final != case("flow_final.v")
    with pytest.raises(flow.FlowError, match="line"):
        flow.check_kept(case("flow_synth.v"), final)


def test_renamed_register_fails():
    final = case("flow_final.v").replace("\\settle_count[4]$_DFF_PN0_ ", "_99_ ")
    assert final != case("flow_final.v")
    with pytest.raises(flow.FlowError, match="settle_count"):
        flow.check_kept(case("flow_synth.v"), final)


def test_synthesis_without_register_names_fails():
    synthesised = case("flow_synth.v").replace("$_DFF_PN0_", "")
    with pytest.raises(flow.FlowError, match="register"):
        flow.check_kept(synthesised, case("flow_final.v"))


def test_instances():
    found = flow.instances(case("flow_final.v"))
    assert found["line[1].stage[0].delay"] == "sg13g2_dlygate4sd3_1"
    assert found["settle_count[0]$_DFF_PN0_"] == "sg13g2_dfrbpq_1"
    assert found["tap_0"] == "sg13g2_and2_1"


# COMMAND

def test_command_without_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    err = io.StringIO()
    with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
        assert flow.main([]) != 0
    assert "work folder" in err.getvalue()


def test_command_without_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stderr(err), contextlib.redirect_stdout(out):
        assert flow.main(["--work", str(tmp_path)]) != 0
    assert "violations" not in out.getvalue()
    assert "FLOW_HOME" in err.getvalue()
