import importlib.util
import json
import pathlib

import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 82.
[INFO DRT-0199]   Number of violations = 27.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

DRC_MARKER = """\
violation type: Metal Spacing
\tsrcs: net:_070_ net:net8
\tbbox = (19.9400, 33.9150) - (20.0800, 34.0400) on Layer met1
"""

FINISH_REPORT = """\
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count {slew}

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count {fanout}

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count {cap}

==========================================================================
finish setup_violation_count
--------------------------------------------------------------------------
setup violation count 4
"""

DERATED_SDC = """\
set_load -pin_load 0.0050 [get_ports {code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def slack_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


# ROUTED DESIGN
def test_route_violations_takes_last_pass():
    assert flow.route_violations(ROUTE_LOG.format(drc=0, nets=0, pins=0)) == {"drc": 0, "antenna_pins": 0}
    assert flow.route_violations(ROUTE_LOG.format(drc=14, nets=2, pins=3)) == {"drc": 14, "antenna_pins": 3}


@pytest.mark.parametrize("text", [
    "",
    ROUTE_LOG.format(drc=0, nets=0, pins=0).replace("DRT-0199", "DRT-0000"),
    ROUTE_LOG.format(drc=0, nets=0, pins=0).replace("pin violations", "pins"),
    ROUTE_LOG.format(drc=0, nets=1, pins=0),
])
def test_route_violations_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_drc_markers():
    assert flow.drc_markers("") == 0
    assert flow.drc_markers(DRC_MARKER * 27) == 27


def test_electrical_violations():
    counts = flow.electrical_violations(FINISH_REPORT.format(slew=2, fanout=0, cap=1))
    assert counts == {"slew": 2, "fanout": 0, "cap": 1}


def test_electrical_violations_missing():
    with pytest.raises(flow.FlowError, match="cap"):
        flow.electrical_violations(FINISH_REPORT.format(slew=0, fanout=0, cap=0).replace("max cap", "cap"))


# TIMING
def test_corner_slacks_worst_in_both_orders():
    assert flow.corner_slacks(slack_report(10.9628, 0.3716, 12.2255, 0.1098)) == {"setup": 10.9628, "hold": 0.1098}
    assert flow.corner_slacks(slack_report(12.2255, 0.1098, 10.9628, 0.3716)) == {"setup": 10.9628, "hold": 0.1098}


def test_corner_slacks_keeps_sign():
    assert flow.corner_slacks(slack_report(-0.5, 0.2, 1.0, -0.05)) == {"setup": -0.5, "hold": -0.05}


@pytest.mark.parametrize("text", [
    "",
    "slack slow setup 1.0\nslack slow hold 0.2\n",
    slack_report(1.0, 0.2, 1.5, "0.3ns"),
    slack_report(1.0, 0.2, 1.5, "1e+30"),
    slack_report(1.0, 0.2, 1.5, 0.3) + "slack typical setup 2.0\n",
    slack_report(1.0, 0.2, 1.5, 0.3) + "slack fast hold 0.4\n",
    slack_report(1.0, 0.2, 1.5, 0.3) + "worst slack 0.1\n",
])
def test_corner_slacks_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("sdc", [
    DERATED_SDC,
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    "set_timing_derate -early -net_delay 0.95\nset_timing_derate -late -net_delay 1.05\n",
])
def test_derates_found(sdc):
    flow.check_derates(sdc)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n",
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n",
    DERATED_SDC + "set_timing_derate -late 1.0500 [get_cells {u1}]\n",
])
def test_derates_missing_or_wrong(sdc):
    with pytest.raises(flow.FlowError):
        flow.check_derates(sdc)


def test_metrics_agree():
    flow.check_metrics({"finish__timing__setup__ws": 2.9628, "finish__timing__hold__ws": 0.109836}, 2.9628, 0.1098)
    with pytest.raises(flow.FlowError, match="hold"):
        flow.check_metrics({"finish__timing__setup__ws": 2.9628, "finish__timing__hold__ws": 0.3716}, 2.9628, 0.1098)
    with pytest.raises(flow.FlowError, match="setup"):
        flow.check_metrics({"finish__timing__hold__ws": 0.1098}, 2.9628, 0.1098)


# WHOLE RUN
def write_run(work, drc=3, markers=3, pins=2):
    logs = work / "logs" / "sky130hd" / "opal_cal" / "base"
    reports = work / "reports" / "sky130hd" / "opal_cal" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(drc=drc, nets=1 if pins else 0, pins=pins))
    (reports / "5_route_drc.rpt").write_text(DRC_MARKER * markers)
    (reports / "6_finish.rpt").write_text(FINISH_REPORT.format(slew=1, fanout=0, cap=4))
    (reports / "6_corner_slack.sdc").write_text(DERATED_SDC)
    (reports / "6_corner_slack.rpt").write_text(slack_report(3.1, 0.4, 4.2, -0.2))
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 3.1, "finish__timing__hold__ws": -0.2}))
    return logs, reports


def test_figures(tmp_path):
    write_run(tmp_path)
    assert flow.figures(tmp_path) == {"violations": 3 + 2 + 1 + 4, "setup_slack_ns": 3.1, "hold_slack_ns": -0.2}


def test_figures_drc_report_disagrees(tmp_path):
    write_run(tmp_path, drc=3, markers=2)
    with pytest.raises(flow.FlowError, match="report"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("name", ["5_2_route.log", "5_route_drc.rpt", "6_finish.rpt", "6_corner_slack.sdc",
                                  "6_corner_slack.rpt", "6_report.json"])
def test_figures_missing_file(tmp_path, name):
    logs, reports = write_run(tmp_path)
    for folder in (logs, reports):
        if (folder / name).exists():
            (folder / name).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(tmp_path)


def test_figures_garbled_metrics(tmp_path):
    logs, _ = write_run(tmp_path)
    (logs / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


# FLOW RUN
def fake_flow(tmp_path, monkeypatch, recipe):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return home


def test_failed_flow_fails_and_clears_old_reports(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "false")
    work = tmp_path / "work"
    _, reports = write_run(work)
    with pytest.raises(flow.FlowError, match="exit status"):
        flow.run_flow(work)
    assert not reports.exists()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(work)


def test_flow_home_unset(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "true")
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "work")


def test_work_inside_flow_home(tmp_path, monkeypatch):
    home = fake_flow(tmp_path, monkeypatch, "true")
    with pytest.raises(flow.FlowError, match="outside"):
        flow.run_flow(home / "work")
