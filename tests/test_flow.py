from pathlib import Path

import pytest

from lasrc import flow
from lasrc.flow import FlowError

CASES = Path(__file__).parent / "cases"
# the routed logic at the slow corner, derated: a check report as the bench writes it
CHECKS = (CASES / "flow_checks.rpt").read_text()
# three markers of a detailed route stopped early
DRC = (CASES / "flow_drc.rpt").read_text()

SETUP_ROW = "trim[3]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)   10.1223    6.7531    3.3692 (MET)"
HOLD_ROW = "start_last$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.5557    0.7759    0.2202 (MET)"


def metrics(drc=0, antenna=0):
    return {flow.DRC_KEY: drc, flow.ANTENNA_KEY: antenna}


def group(kind, clock, *slacks):
    """An end-format group with one row for each slack."""
    lines = [f"{kind} group {clock}", "", "                                      Required    Actual",
             "Endpoint                                 Delay     Delay     Slack",
             "------------------------------------------------------------------"]
    for index, slack in enumerate(slacks):
        verdict = "VIOLATED" if slack < 0 else "MET"
        lines.append(f"reg{index}/D (sg13g2_dfrbpq_1)    9.0000    8.0000   {slack:8.4f} ({verdict})")
    return "\n".join(lines) + "\n\n"


def test_known_report_gives_its_worst_slacks():
    assert flow.worst_slacks(CHECKS) == {"setup": pytest.approx(3.3692, abs=1e-9),
                                         "hold": pytest.approx(0.2202, abs=1e-9)}


def test_setup_and_hold_are_not_swapped():
    slacks = flow.worst_slacks(group("max_delay/setup", "tclk", 5.0) + group("min_delay/hold", "tclk", 0.1))
    assert slacks == {"setup": 5.0, "hold": 0.1}


def test_group_named_in_two_words():
    # a set_max_delay between the clocks makes a group 'path delay'
    text = group("max_delay/setup", "path delay", 2.5) + group("max_delay/setup", "tclk", 4.0) + \
        group("min_delay/hold", "tclk", 0.2)
    assert flow.worst_slacks(text) == {"setup": 2.5, "hold": 0.2}


def test_worse_setup_of_two_groups_in_both_orders():
    hold = group("min_delay/hold", "tclk", 0.3)
    first = group("max_delay/setup", "tclk", 2.5)
    second = group("max_delay/setup", "osc_clk", 1.25)
    assert flow.worst_slacks(first + second + hold)["setup"] == 1.25
    assert flow.worst_slacks(second + first + hold)["setup"] == 1.25


def test_worse_hold_of_two_rows_in_both_orders():
    setup = group("max_delay/setup", "tclk", 3.0)
    assert flow.worst_slacks(setup + group("min_delay/hold", "tclk", 0.4, 0.2))["hold"] == 0.2
    assert flow.worst_slacks(setup + group("min_delay/hold", "tclk", 0.2, 0.4))["hold"] == 0.2


def test_negative_slack_is_kept_with_its_sign():
    slacks = flow.worst_slacks(group("max_delay/setup", "tclk", -0.75, 1.0) + group("min_delay/hold", "tclk", -0.05))
    assert slacks == {"setup": -0.75, "hold": -0.05}


def test_slack_whose_verdict_disagrees_fails():
    with pytest.raises(FlowError, match="marked"):
        flow.worst_slacks(CHECKS.replace("0.2202 (MET)", "-0.2202 (MET)"))
    with pytest.raises(FlowError, match="marked"):
        flow.worst_slacks(CHECKS.replace("3.3692 (MET)", "3.3692 (VIOLATED)"))


def test_missing_hold_section_fails():
    setup_only = CHECKS[:CHECKS.index("min_delay/hold")]
    with pytest.raises(FlowError, match="no hold"):
        flow.worst_slacks(setup_only)


def test_group_without_paths_fails():
    with pytest.raises(FlowError, match="no path"):
        flow.worst_slacks(CHECKS.replace(HOLD_ROW + "\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        flow.worst_slacks(CHECKS.replace("3.3692 (MET)", "3.36.92 (MET)"))
    with pytest.raises(FlowError, match="not finite"):
        flow.worst_slacks(CHECKS.replace("3.3692 (MET)", "nan (MET)"))


def test_unknown_line_fails():
    with pytest.raises(FlowError, match="not a heading"):
        flow.worst_slacks(CHECKS.replace(SETUP_ROW, "No paths found."))
    with pytest.raises(FlowError):
        flow.worst_slacks("")


def test_known_drc_report_has_three_markers():
    assert flow.drc_markers(DRC) == 3
    assert flow.drc_markers("") == 0


def test_drc_markers_must_match_the_router_count():
    assert flow.route_violations(metrics(drc=3, antenna=2), DRC) == 5
    with pytest.raises(FlowError, match="3 markers"):
        flow.route_violations(metrics(drc=0), DRC)
    with pytest.raises(FlowError, match="0 markers"):
        flow.route_violations(metrics(drc=3), "")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="not part of a marker"):
        flow.drc_markers(DRC.replace("violation type: Short", "violation tpye: Short"))
    with pytest.raises(FlowError, match="bbox"):
        flow.drc_markers(DRC.replace("\tbbox", "\tsrcs: box", 1))


def test_missing_or_garbled_counts_fail():
    with pytest.raises(FlowError, match="lack"):
        flow.route_violations({flow.DRC_KEY: 0}, "")
    for value in (-1, 1.5, "0", None, True):
        with pytest.raises(FlowError, match="not a count"):
            flow.route_violations(metrics(antenna=value), "")


def test_metrics_must_be_a_json_object():
    assert flow.read_metrics('{"a": 1}') == {"a": 1}
    with pytest.raises(FlowError, match="not JSON"):
        flow.read_metrics('{"a": ')
    with pytest.raises(FlowError, match="object"):
        flow.read_metrics("[1]")


def test_log_warning_or_error_fails():
    flow.check_log("OpenROAD 26Q2\nworst slack max 3.3692\n")
    for line in ("[WARNING STA-0366] port 'x' not found.", "[ERROR ORD-0007] missing", "Warning: There are 3 unconstrained endpoints."):
        with pytest.raises(FlowError, match="line 2"):
            flow.check_log("OpenROAD 26Q2\n" + line + "\n")
