import pytest

from brefab.flow_bench import FlowError, number, route_violations, total_power_mw, worst_slacks

SLACKS = """slack setup slow {setup_slow}
slack hold slow {hold_slow}
slack setup fast {setup_fast}
slack hold fast {hold_fast}
"""

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.80e-04   1.80e-05   1.74e-08   1.98e-04  40.0%
Combinational          2.10e-04   8.70e-05   1.47e-08   2.97e-04  60.0%
----------------------------------------------------------------
Total                  3.90e-04   1.05e-04   3.21e-08   4.95e-04 100.0%
                          78.8%      21.2%       0.0%
"""

DRC = """violation type: Short
	srcs: net_a net_b
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net_c
	bbox = ( 11.1, 21.2 ) - ( 11.3, 21.4 ) on Layer met2
"""


@pytest.mark.parametrize("slow, fast", [(0.4, 1.7), (1.7, 0.4)])
def test_worst_setup_is_the_smaller_in_either_order(slow, fast):
    text = SLACKS.format(setup_slow=slow, setup_fast=fast, hold_slow=0.9, hold_fast=0.9)
    assert worst_slacks(text) == (0.4, 0.9)


@pytest.mark.parametrize("slow, fast", [(0.35, -0.02), (-0.02, 0.35)])
def test_worst_hold_keeps_its_sign(slow, fast):
    text = SLACKS.format(setup_slow=2.0, setup_fast=2.0, hold_slow=slow, hold_fast=fast)
    assert worst_slacks(text) == (2.0, -0.02)


def test_missing_corner_fails():
    text = "slack setup slow 1.0\nslack hold slow 0.2\nslack setup fast 1.5\n"
    with pytest.raises(FlowError):
        worst_slacks(text)


def test_untimed_corner_fails():
    text = SLACKS.format(setup_slow=1e21, setup_fast=1.0, hold_slow=0.2, hold_fast=0.3)
    with pytest.raises(FlowError):
        worst_slacks(text)


def test_garbled_slack_fails():
    text = SLACKS.format(setup_slow="1.0ns", setup_fast=1.0, hold_slow=0.2, hold_fast=0.3)
    with pytest.raises(FlowError):
        worst_slacks(text)


def test_total_power_in_mw():
    assert total_power_mw(POWER) == pytest.approx(0.495)


@pytest.mark.parametrize("text", ["", POWER.replace("Total   ", "Sum     "), POWER.replace("4.95e-04", "n/a")])
def test_missing_or_garbled_power_fails(text):
    with pytest.raises(FlowError):
        total_power_mw(text)


def test_violations_are_counted():
    assert route_violations(DRC) == 2
    assert route_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        route_violations("bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n")


def test_numbers_by_name():
    text = "cells 5921\narea 58064.4\nunrouted 0\n"
    assert number(text, "cells") == 5921
    assert number(text, "unrouted") == 0
    with pytest.raises(FlowError):
        number(text, "die")
    with pytest.raises(FlowError):
        number("cells many\n", "cells")
