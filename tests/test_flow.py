from pathlib import Path

import pytest

from lerbti import flow

CASES = Path(__file__).parent / "cases"
SLOW = "setup_slack_ns = 8.4910\nhold_slack_ns = 0.5644\nunrouted_nets = 1\n"
FAST = "[INFO ORD-0030] Using 2 thread(s).\nsetup_slack_ns = 9.3772\nhold_slack_ns = 0.1620\nunrouted_nets = 1\n"


def fixture_figures(slow=SLOW, fast=FAST):
    timing = {"slow": flow.timing_figures(slow), "fast": flow.timing_figures(fast)}
    return flow.figures(flow.read_metrics(CASES / "flow_route.json"),
                        flow.read_metrics(CASES / "flow_report.json"), timing)


# FIXTURE FIGURES

def test_fixture_gives_known_figures():
    figures = fixture_figures()
    assert figures["violations"] == 6
    assert figures["drc_violations"] == 3
    assert figures["antenna_violations"] == 2
    assert figures["unrouted_nets"] == 1
    assert figures["setup_slack_ns"] == pytest.approx(8.491)
    assert figures["hold_slack_ns"] == pytest.approx(0.162)
    assert figures["setup_slack_fast_ns"] == pytest.approx(9.3772)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.5644)
    assert figures["cell_count"] == 723
    assert figures["register_count"] == 92
    assert figures["cell_area_um2"] == pytest.approx(5684.2)


def test_corner_libraries_from_log():
    libraries = flow.corner_libraries((CASES / "flow_report.log").read_text())
    assert list(libraries) == ["slow", "fast"]
    assert libraries["slow"][0].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert libraries["fast"][0].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


# WORST OF BOTH CORNERS

@pytest.mark.parametrize("setup, hold", [((-0.3, 1.2), (0.4, -0.05)), ((1.2, -0.3), (-0.05, 0.4))])
def test_worst_slack_over_corners(setup, hold):
    slow = f"setup_slack_ns = {setup[0]}\nhold_slack_ns = {hold[0]}\nunrouted_nets = 0\n"
    fast = f"setup_slack_ns = {setup[1]}\nhold_slack_ns = {hold[1]}\nunrouted_nets = 0\n"
    figures = fixture_figures(slow, fast)
    assert figures["setup_slack_ns"] == pytest.approx(-0.3)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)
    assert figures["violations"] == 5


# FAILURES

def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        flow.read_metrics(tmp_path / "6_report.json")


def test_garbled_metrics_fail(tmp_path):
    garbled = tmp_path / "5_2_route.json"
    garbled.write_text((CASES / "flow_route.json").read_text()[:120])
    with pytest.raises(SystemExit, match="not JSON"):
        flow.read_metrics(garbled)


@pytest.mark.parametrize("value", [None, "0", float("nan")])
def test_missing_or_odd_metric_fails(value):
    route = flow.read_metrics(CASES / "flow_route.json")
    if value is None:
        del route["detailedroute__route__drc_errors"]
    else:
        route["detailedroute__route__drc_errors"] = value
    timing = {"slow": flow.timing_figures(SLOW), "fast": flow.timing_figures(FAST)}
    with pytest.raises(SystemExit, match="drc_errors"):
        flow.figures(route, flow.read_metrics(CASES / "flow_report.json"), timing)


@pytest.mark.parametrize("text", ["setup_slack_ns = 8.49\nunrouted_nets = 0\n",
                                  "setup_slack_ns = 8.49\nhold_slack_ns = INF?\nunrouted_nets = 0\n",
                                  "setup_slack_ns = nan\nhold_slack_ns = 0.1\nunrouted_nets = 0\n",
                                  ""])
def test_garbled_timing_fails(text):
    with pytest.raises(SystemExit):
        flow.timing_figures(text)


def test_missing_corner_fails():
    with pytest.raises(SystemExit, match="fast"):
        flow.corner_libraries((CASES / "flow_report.log").read_text().replace("-corner fast", "-corner typical"))
    with pytest.raises(SystemExit, match="fast"):
        flow.figures(flow.read_metrics(CASES / "flow_route.json"), flow.read_metrics(CASES / "flow_report.json"),
                     {"slow": flow.timing_figures(SLOW)})
