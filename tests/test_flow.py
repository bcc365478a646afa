# tonslope flow script tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

TOTALS = """flow: antenna_violations 0
flow: cell_count 406
flow: cell_area_um2 5501.3
flow: core_area_um2 12154.7"""

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:_199_ net:_201_
\tbbox = (93.9800, 92.5000) - (94.1800, 92.6750) on Layer Metal2
violation type: Short
\tsrcs: net:_150_ net:clknet_0_clk
\tbbox = (105.4950, 95.9050) - (105.7000, 96.0350) on Layer Metal3
violation type: Metal Spacing
\tsrcs: net:net72
\tbbox = (43.1000, 92.5450) - (43.3050, 92.7200) on Layer Metal2
"""


def timing_text(slow_setup, slow_hold, fast_setup, fast_hold, fast_first=False):
    slow = [f"flow: slow setup_slack_ns {slow_setup}", f"flow: slow hold_slack_ns {slow_hold}"]
    fast = [f"flow: fast setup_slack_ns {fast_setup}", f"flow: fast hold_slack_ns {fast_hold}"]
    lines = fast + slow if fast_first else slow + fast
    return "\n".join(lines) + "\n" + TOTALS


# worst over the corners

def test_timing_known_answer():
    figures = flow.parse_timing(timing_text(697.4204, 0.3336, 698.8347, 0.1232))
    print("figures:", figures)
    assert figures["setup_slack_ns"] == pytest.approx(697.4204)
    assert figures["hold_slack_ns"] == pytest.approx(0.1232)
    assert figures["setup_slack_slow_ns"] == pytest.approx(697.4204)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1232)
    assert figures["cell_count"] == 406
    assert figures["antenna_violations"] == 0
    assert figures["core_area_um2"] == pytest.approx(12154.7)


@pytest.mark.parametrize("fast_first", [False, True])
def test_timing_worst_in_both_orders(fast_first):
    # worst setup at slow, worst hold at fast
    figures = flow.parse_timing(timing_text(2.5, 0.40, 5.0, 0.20, fast_first))
    assert figures["setup_slack_ns"] == pytest.approx(2.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.20)

    # worst setup at fast, worst hold at slow
    figures = flow.parse_timing(timing_text(5.0, 0.20, 2.5, 0.40, fast_first))
    assert figures["setup_slack_ns"] == pytest.approx(2.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.20)


def test_timing_negative_slack_is_kept():
    figures = flow.parse_timing(timing_text(-1.5e-1, 0.3, 0.8, -0.02))
    assert figures["setup_slack_ns"] == pytest.approx(-0.15)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


# missing or garbled timing

def test_timing_missing_corner_fails():
    text = "\n".join(line for line in timing_text(1, 2, 3, 4).splitlines()
                     if not line.startswith("flow: fast hold"))
    with pytest.raises(flow.FlowError, match="fast hold_slack_ns"):
        flow.parse_timing(text)


def test_timing_missing_total_fails():
    text = timing_text(1, 2, 3, 4).replace("flow: cell_count 406\n", "")
    with pytest.raises(flow.FlowError, match="cell_count"):
        flow.parse_timing(text)


def test_timing_empty_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing("")


@pytest.mark.parametrize("bad", ["0.1x", "INF", "nan", "", "1.0 ns"])
def test_timing_garbled_number_fails(bad):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(timing_text(1.0, bad, 3.0, 4.0))


def test_timing_unknown_corner_fails():
    text = timing_text(1, 2, 3, 4) + "\nflow: typical setup_slack_ns 0.5"
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_timing(text)


def test_timing_repeated_figure_fails():
    text = timing_text(1, 2, 3, 4) + "\nflow: slow hold_slack_ns -3"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_timing(text)


def test_timing_fractional_count_fails():
    text = timing_text(1, 2, 3, 4).replace("antenna_violations 0", "antenna_violations 0.5")
    with pytest.raises(flow.FlowError, match="count"):
        flow.parse_timing(text)


# router DRC report

def test_markers_known_answer():
    assert flow.count_markers(DRC_REPORT) == 3


def test_markers_clean_report():
    assert flow.count_markers("") == 0
    assert flow.count_markers("\n\n") == 0


def test_marker_without_box_fails():
    lines = DRC_REPORT.splitlines()
    del lines[2]
    with pytest.raises(flow.FlowError, match="no box"):
        flow.count_markers("\n".join(lines))


def test_last_marker_without_box_fails():
    with pytest.raises(flow.FlowError, match="no box"):
        flow.count_markers(DRC_REPORT + "violation type: Short\n\tsrcs: net:_1_\n")


def test_box_without_marker_fails():
    with pytest.raises(flow.FlowError, match="no marker"):
        flow.count_markers("\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n")


def test_garbled_report_fails():
    garbled = DRC_REPORT.replace("bbox = (43.1000, 92.5450)", "bbox = (43.1000 92.5450)")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.count_markers(garbled)
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.count_markers("Total violations: 0\n")


ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 67 violations.
[INFO DRT-0199]   Number of violations = 150.
Viol/Layer      Metal2
Short                7
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 9 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_router_passes_known_answer():
    print("reading three passes of the detailed router")
    assert flow.router_passes(ROUTE_LOG) == [150, 2, 0]
    first = ROUTE_LOG.split("[INFO DRT-0195] Start 1st")[0]
    assert flow.router_passes(first) == [150]


def test_router_pass_without_count_fails():
    print("a pass whose violation count is missing, last or in the middle")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.router_passes(ROUTE_LOG.replace("[INFO DRT-0199]   Number of violations = 0.\n", ""))
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.router_passes(ROUTE_LOG.replace("[INFO DRT-0199]   Number of violations = 2.\n", ""))


def test_router_passes_out_of_order_or_missing_fail():
    print("a log that skips a pass, a count outside a pass, and an empty log")
    with pytest.raises(flow.FlowError, match="follows"):
        flow.router_passes(ROUTE_LOG.replace("Start 1st", "Start 2nd"))
    with pytest.raises(flow.FlowError, match="outside"):
        flow.router_passes("[INFO DRT-0199]   Number of violations = 3.\n" + ROUTE_LOG)
    with pytest.raises(flow.FlowError, match="no pass"):
        flow.router_passes("[INFO DRT-0194] Start detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


# the flow's own settings

NAMES = ["RESULTS_DIR", "SLOW_LIB_FILES"]


def test_settings_known_answer():
    text = ("[INFO] Using platform ihp-sg13g2\n"
            "RESULTS_DIR: /tmp/work/results/ihp-sg13g2/tonslope_sequencer/base\n"
            "SLOW_LIB_FILES: /opt/a.lib /opt/b.lib  \n")
    values = flow.parse_settings(text, NAMES)
    assert values["RESULTS_DIR"] == "/tmp/work/results/ihp-sg13g2/tonslope_sequencer/base"
    assert values["SLOW_LIB_FILES"] == "/opt/a.lib /opt/b.lib"


@pytest.mark.parametrize("text", ["RESULTS_DIR: /tmp/results\n",
                                  "RESULTS_DIR: /tmp/results\nSLOW_LIB_FILES: \n",
                                  "RESULTS_DIR /tmp/results\nSLOW_LIB_FILES /opt/a.lib\n"])
def test_settings_missing_fails(text):
    with pytest.raises(flow.FlowError, match="gave no"):
        flow.parse_settings(text, NAMES)


# tools

def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "openroad" else "/bin/true")
    with pytest.raises(flow.FlowError, match="openroad"):
        flow.main()


def test_missing_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: "/bin/true")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.main()
