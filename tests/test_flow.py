import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 70.
[INFO DRT-0195] Start 5th stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.25 ) on Layer M2
"""

TIMING = """setup_slack_slow_ps = {setup_slow}
hold_slack_slow_ps = 46.07
setup_slack_fast_ps = 812.5
hold_slack_fast_ps = {hold_fast}
"""

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.971720e-04 4.735667e-06 1.608024e-07 2.020685e-04  45.4%
Combinational        2.789519e-05 4.084519e-05 3.074715e-07 6.904786e-05  15.5%
Clock                9.714939e-05 7.721467e-05 2.162612e-08 1.743857e-04  39.1%
------------------------------------------------------------------------
Total                3.222169e-04 1.227970e-04 4.898867e-07 4.455037e-04 100.0%
                            72.3%        27.6%         0.1%
"""

ACTIVITY = """pass activity_4g0 lock: lock after 484 reference cycles
pass activity_4g0 lock_held: lock 1, restarts 0, lol 0
summary activity: 1000 clk_div frames locked at 4.0 GHz on the tt table from 0.206 us, 334 code changes
"""


# routing violations

def test_route_violations_read_the_last_count_and_match_the_report():
    assert flow.route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert flow.route_violations(ROUTE_LOG.format(last=2), DRC_ENTRY + DRC_ENTRY) == 2


def test_route_violations_refuse_an_unfinished_log_or_a_report_that_disagrees():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.format(last=0).replace("Complete detail routing.", ""), "")
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.format(last=0), DRC_ENTRY)
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.format(last=3), DRC_ENTRY)


# slack

def test_slacks_keep_sign_and_corner():
    values = flow.slacks(TIMING.format(setup_slow=-12.5, hold_fast=3.25))
    assert values == {"setup_slack_slow": -12.5, "hold_slack_slow": 46.07, "setup_slack_fast": 812.5,
                      "hold_slack_fast": 3.25}
    swapped = flow.slacks(TIMING.format(setup_slow=3.25, hold_fast=-12.5))
    assert swapped["setup_slack_slow"] == 3.25 and swapped["hold_slack_fast"] == -12.5


def test_slacks_refuse_a_missing_garbled_or_untimed_figure():
    with pytest.raises(flow.FlowError):
        flow.slacks(TIMING.format(setup_slow=1.0, hold_fast=1.0).replace("hold_slack_slow_ps = 46.07\n", ""))
    with pytest.raises(flow.FlowError):
        flow.slacks(TIMING.format(setup_slow="nan?", hold_fast=1.0))
    with pytest.raises(flow.FlowError):
        flow.slacks(TIMING.format(setup_slow=1e30, hold_fast=1.0))
    with pytest.raises(flow.FlowError):
        flow.slacks(TIMING.format(setup_slow=1.0, hold_fast=1.0) * 2)


# power

def test_design_power_is_the_total_in_watts():
    assert flow.design_power(POWER) == pytest.approx(4.455037e-04)


def test_design_power_refuses_a_missing_or_inconsistent_total():
    with pytest.raises(flow.FlowError):
        flow.design_power(POWER.replace("Total  ", "Sum    "))
    with pytest.raises(flow.FlowError):
        flow.design_power(POWER.replace("4.455037e-04", "8.910074e-04"))


def test_annotation_counts_and_refuses_an_empty_dump():
    assert flow.annotation("Annotated 12963 pin activities.\nvcd         12963\nunannotated     7\n") == (12963, 7)
    with pytest.raises(flow.FlowError):
        flow.annotation("vcd 0\nunannotated 12963\n")
    with pytest.raises(flow.FlowError):
        flow.annotation("Annotated 12963 pin activities.\n")


# the activity run

def test_activity_checks_pass_only_when_both_checks_passed():
    assert flow.activity_checks(ACTIVITY).startswith("summary activity: 1000")
    with pytest.raises(flow.FlowError, match="lock_held"):
        flow.activity_checks(ACTIVITY.replace("pass activity_4g0 lock_held", "FAIL activity_4g0 lock_held"))
    with pytest.raises(flow.FlowError):
        flow.activity_checks(ACTIVITY.splitlines()[0] + "\n")
    with pytest.raises(flow.FlowError):
        flow.activity_checks("\n".join(ACTIVITY.splitlines()[:2]) + "\n")
