import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import selftest_flow as flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# KNOWN ANSWERS

def test_slow_report_gives_its_worst_setup_and_hold():
    result = flow.read_timing(case("flow_timing_slow.rpt"))
    assert result["setup"] == pytest.approx(3.719)
    assert result["hold"] == pytest.approx(0.639)
    assert result["electrical"] == 0
    assert result["open"] == 0


def test_report_in_picoseconds_reads_in_nanoseconds():
    result = flow.read_timing(case("flow_timing_ps.rpt"))
    assert result["setup"] == pytest.approx(3.719)
    assert result["hold"] == pytest.approx(0.639)


def test_slew_violator_is_counted():
    result = flow.read_timing(case("flow_timing_fast.rpt"))
    assert result["setup"] == pytest.approx(8.117)
    assert result["hold"] == pytest.approx(0.156)
    assert result["electrical"] == 1


def test_violated_slack_stays_negative():
    text = case("flow_timing_slow.rpt").replace("3.719   slack (MET)", "-0.412   slack (VIOLATED)")
    assert flow.read_timing(text)["setup"] == pytest.approx(-0.412)


def test_slack_that_rounds_to_zero_but_failed_is_negative():
    text = case("flow_timing_slow.rpt").replace("0.639   slack (MET)", "-0.000   slack (VIOLATED)")
    assert flow.read_timing(text)["hold"] < 0


def test_open_net_is_counted():
    text = case("flow_timing_slow.rpt").replace("== open nets\n", "== open nets\nopen window_sync[0]\n")
    assert flow.read_timing(text)["open"] == 1


def test_route_log_gives_last_iteration_and_last_antenna_check():
    log = case("flow_route.log")
    assert flow.route_drc_count(log) == 3
    assert flow.antenna_count(log) == 1


def test_klayout_report_items_are_counted():
    assert flow.klayout_drc_count(os.path.join(CASES, "flow_drc.lyrdb")) == 2


# WORST OF TWO CORNERS

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(order):
    reports = {"slow": case("flow_timing_slow.rpt"), "fast": case("flow_timing_fast.rpt")}
    corners = {corner: flow.read_timing(reports[corner]) for corner in order}
    worst = flow.combine(corners)
    assert worst["setup"] == pytest.approx(3.719)
    assert worst["hold"] == pytest.approx(0.156)
    assert worst["electrical"] == 1


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.combine({})


# MISSING OR GARBLED REPORTS

def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_text(os.path.join(CASES, "flow_timing_none.rpt"), "timing report")


@pytest.mark.parametrize("old, new", [
    ("== end\n", ""),                                        # OpenROAD died before the end
    (" time 1ns", " time 1fs"),                              # unknown unit
    ("3.719   slack (MET)", "-3.719   slack (MET)"),         # sign against the verdict
    ("0.639   slack (MET)", "0.639   slack (VIOLATED)"),
    ("== setup check\n", "== setup check\nWarning: There is 1 unclocked register/latch pin.\n"),
    ("window_sync[0]$_DFF_PN0_/CLK (high)     0.446    1.067    0.621 (MET)", ""),
    ("== open nets\n", "== open nets\nsegmentation fault\n"),
])
def test_garbled_timing_report_fails(old, new):
    text = case("flow_timing_slow.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.read_timing(text.replace(old, new))


def test_slack_lines_without_a_verdict_fail():
    text = case("flow_timing_slow.rpt").replace("slack (MET)", "slack")
    with pytest.raises(flow.FlowError):
        flow.read_timing(text)


def test_report_without_paths_fails():
    text = case("flow_timing_slow.rpt")
    start = text.index("== hold\n") + len("== hold\n")
    end = text.index("== checks\n")
    with pytest.raises(flow.FlowError):
        flow.read_timing(text[:start] + "No paths found.\n" + text[end:])


def test_route_log_without_counts_fails():
    cut = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError):
        flow.route_drc_count(cut)
    with pytest.raises(flow.FlowError):
        flow.antenna_count("Design area 1888 um^2 47% utilization.\n")


def test_cut_klayout_report_fails():
    with pytest.raises(flow.FlowError):
        flow.klayout_drc_count(os.path.join(CASES, "flow_drc_cut.lyrdb"))


def test_klayout_report_of_another_design_fails():
    with pytest.raises(flow.FlowError):
        flow.klayout_drc_count(os.path.join(CASES, "flow_drc.lyrdb"), design="counter")
