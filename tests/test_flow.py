import shutil

import pytest

from baize import flow

CASES = flow.ROOT / "tests" / "cases" / "flow"


def folder(tmp_path, route="route.log", drc="drc_none.rpt", finish="finish.rpt", slow="timing_slow.rpt",
           fast="timing_fast.rpt"):
    """A finished flow folder laid out as ORFS leaves it, from the named cases (None leaves a file out)."""
    logs = tmp_path / "logs" / flow.DESIGN
    reports = tmp_path / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, target in ((route, logs / "5_2_route.log"), (drc, reports / "5_route_drc.rpt"),
                         (finish, reports / "6_finish.rpt"), (slow, reports / "7_timing_slow.rpt"),
                         (fast, reports / "7_timing_fast.rpt")):
        if case:
            shutil.copy(CASES / case, target)
    return tmp_path


def text(name):
    return (CASES / name).read_text()


# known answer

def test_a_clean_run_reads_every_figure(tmp_path):
    figures = flow.measure(folder(tmp_path))
    assert figures == {
        "drc_violations": 0, "antenna_violations": 0, "max_slew_violations": 0, "max_cap_violations": 0,
        "max_fanout_violations": 0, "violations": 0,
        "setup_slack_slow_ps": 40.34, "hold_slack_slow_ps": 49.68,
        "setup_slack_fast_ps": 200.28, "hold_slack_fast_ps": 24.71,
        "worst_slack_ps": 24.71,
    }


def test_violations_add_up_over_routing_antennas_and_electrical_rules(tmp_path):
    figures = flow.measure(folder(tmp_path, route="route_short.log", drc="drc_two.rpt", finish="finish_slew.rpt"))
    assert (figures["drc_violations"], figures["antenna_violations"], figures["max_slew_violations"]) == (2, 1, 5)
    assert figures["violations"] == 8


def test_the_router_and_the_antenna_check_count_from_their_last_pass():
    assert flow.route_violations(text("route.log"), "") == 0
    assert flow.antenna_violations(text("route_short.log")) == 1


# worst of four

@pytest.mark.parametrize("slow, fast, worst", [
    ("timing_setup_worst.rpt", "timing_hold_worst.rpt", -3.50),
    ("timing_hold_worst.rpt", "timing_setup_worst.rpt", -3.50),
    ("timing_hold_worst.rpt", "timing_slow.rpt", -1.25),
    ("timing_slow.rpt", "timing_hold_worst.rpt", -1.25),
])
def test_the_worst_slack_is_the_least_of_setup_and_hold_at_both_corners(tmp_path, slow, fast, worst):
    assert flow.measure(folder(tmp_path, slow=slow, fast=fast))["worst_slack_ps"] == worst


def test_setup_and_hold_are_not_swapped():
    assert flow.slacks(text("timing_setup_worst.rpt")) == {"setup": -3.50, "hold": 12.00}
    assert flow.slacks(text("timing_hold_worst.rpt")) == {"setup": 80.00, "hold": -1.25}


# missing or garbled

@pytest.mark.parametrize("missing", ["route", "drc", "finish", "slow", "fast"])
def test_a_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.measure(folder(tmp_path, **{missing: None}))


@pytest.mark.parametrize("case", ["timing_no_hold.rpt", "timing_ns.rpt", "timing_unconstrained.rpt",
                                  "timing_garbled.rpt", "route.log"])
def test_a_garbled_timing_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.slacks(text(case))


def test_a_cut_route_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(text("route_cut.log"), "")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text("route_cut.log"))


def test_a_drc_report_that_disagrees_with_the_router_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(text("route.log"), text("drc_two.rpt"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(text("route_short.log"), "")


def test_a_finish_report_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(text("finish_no_cap.rpt"))


def test_the_command_exits_non_zero_on_a_missing_report(tmp_path, capsys):
    assert flow.main(["--measure", str(folder(tmp_path, fast=None))]) == 1
    assert "violations" not in capsys.readouterr().out


def test_the_command_prints_both_sign_off_figures(tmp_path, capsys):
    assert flow.main(["--measure", str(folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "worst_slack_ps = 24.71" in lines
