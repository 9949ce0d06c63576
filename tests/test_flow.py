"""Flow report parser tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools" / "flow"))
import run_flow  # noqa: E402

CASES = Path(__file__).parent / "cases"
HEADER = """max_delay/setup group clk

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
"""


def setup_report(slacks, worst):
    rows = "".join(f"arm[{index}]$_DFFE_PN0N_/D (sky130_fd_sc_hd__dfrtp_1)   99.700   {99.7 - slack:.3f}"
                   f"   {slack:.3f} ({'VIOLATED' if slack < 0 else 'MET'})\n" for index, slack in enumerate(slacks))
    return HEADER + rows + f"\nworst slack max {worst}\n"


def test_known_report():
    text = (CASES / "flow_timing_met.rpt").read_text()
    assert run_flow.worst_slack(text, "max") == pytest.approx(27.537)
    assert run_flow.worst_slack(text, "min") == pytest.approx(1.607)


def test_negative_slack_reads_negative():
    text = (CASES / "flow_timing_violated.rpt").read_text()
    assert run_flow.worst_slack(text, "max") == pytest.approx(-1.250)
    assert run_flow.worst_slack(text, "min") == pytest.approx(-0.042)


@pytest.mark.parametrize("slacks", [[3.5, 12.0, 40.25], [40.25, 12.0, 3.5]])
def test_worst_endpoint_in_both_orders(slacks):
    assert run_flow.worst_slack(setup_report(slacks, "3.500"), "max") == pytest.approx(3.5)


def test_worst_line_that_disagrees_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(setup_report([3.5, 12.0], "12.000"), "max")


def test_garbled_worst_line_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(setup_report([3.5], "nan?"), "max")


def test_verdict_that_disagrees_with_the_sign_fails():
    text = setup_report([3.5], "-3.500").replace("3.500 (MET)", "-3.500 (MET)")
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(text, "max")


def test_report_without_the_check_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(setup_report([3.5], "3.500"), "min")


def test_empty_report_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack("", "max")


def test_route_violations_counted(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 2.\n")
    assert run_flow.route_violations(CASES / "flow_route_drc.rpt", log) == 2


def test_empty_route_report_is_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 1.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert run_flow.route_violations(report, log) == 0


def test_route_log_that_disagrees_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(CASES / "flow_route_drc.rpt", log)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(tmp_path / "5_route_drc.rpt")


def test_garbled_route_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Short between net12 and net15 on met1\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(report)
