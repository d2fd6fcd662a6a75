import numpy as np
import pytest

from brefab import loop
from brefab.loop import SimulationFailed

PERIOD = 20e-9


def log_text(entries, start=(10, 200.0), step=None):
    lines = ["cycle 0 0.0100 x x x x x x 1 0 1 x"]
    for cycle, mode, locked, gear in entries:
        time_ns = cycle * PERIOD * 1e9
        lines.append(f"cycle {cycle} {time_ns:.4f} {mode} {locked} 0 {gear} 130 33280 1 0 0 1")
    lines.insert(1, f"start_step {start[0]} {start[1]:.4f}")
    if step:
        lines.append(f"hold_step {step[0]} {step[1]:.4f}")
    return "\n".join(lines) + "\n"


def run_entries(lock_at=60, hold_at=100, end=170):
    entries = []
    for cycle in range(1, end):
        mode = 0 if cycle < 10 else (2 if cycle >= hold_at else 1)
        gear = min(4, max(0, (cycle - 10) // 16))
        entries.append((cycle, mode, int(cycle >= lock_at), gear))
    return entries


def test_log_parses_and_skips_unknowns_before_reset():
    cycles, events = loop.parse_logic_log(log_text(run_entries(), step=(110, 2200.0)))
    assert cycles[0]["cycle"] == 1
    assert events["start_step"] == (10, pytest.approx(200e-9))
    assert events["hold_step"] == (110, pytest.approx(2200e-9))


@pytest.mark.parametrize("text", [
    "",
    "cycle 1 20.0 1 0 0 0 130\n",
    "cycle 1 20.0 1 0 0 0 130 33280 1 0 0 1\ncycle 2 40.0 x 0 0 0 130 33280 1 0 0 1\n",
    "cycle 1 20.0 1 0 0 0 130 33280 1 0 0 1\nnonsense\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(SimulationFailed):
        loop.parse_logic_log(text)


def test_lock_held_through_the_step():
    cycles, events = loop.parse_logic_log(log_text(run_entries(), step=(110, 2200.0)))
    figures = loop.lock_figures(cycles, events, end_time=3300e-9)
    assert figures["locked"] == 1
    assert figures["lock_cycle"] == 50
    assert figures["hold_cycle"] == 90
    assert figures["step_window_ns"] == pytest.approx(1100.0)


def test_no_lock_when_hold_follows_the_step_or_the_window_is_short():
    cycles, events = loop.parse_logic_log(log_text(run_entries(hold_at=120), step=(110, 2200.0)))
    assert loop.lock_figures(cycles, events, end_time=3300e-9)["locked"] == 0
    cycles, events = loop.parse_logic_log(log_text(run_entries(), step=(110, 2200.0)))
    assert loop.lock_figures(cycles, events, end_time=3000e-9)["locked"] == 0
    cycles, events = loop.parse_logic_log(log_text(run_entries(lock_at=1000), step=(110, 2200.0)))
    assert loop.lock_figures(cycles, events, end_time=3300e-9)["locked"] == 0


def test_unlocked_run_still_reports_zero():
    cycles, events = loop.parse_logic_log(log_text(run_entries(lock_at=1000, hold_at=1000)))
    figures = loop.lock_figures(cycles, events, end_time=3300e-9)
    assert figures["locked"] == 0
    assert figures["lock_cycle"] == -1


def edges_with_offset(cycles, offset_fine, offset_other):
    ref = np.arange(0, 170) * PERIOD + 0.01e-9
    fine_times = {entry["cycle"] for entry in cycles if entry["gear"] == 4 and entry["mode"] == 1}
    fb = np.array([edge + (offset_fine if index in fine_times else offset_other)
                   for index, edge in enumerate(ref)])
    return ref, fb


def test_static_error_is_the_mean_over_the_last_fine_cycles():
    cycles, _ = loop.parse_logic_log(log_text(run_entries(hold_at=120), step=(130, 2600.0)))
    ref, fb = edges_with_offset(cycles, 30e-12, 500e-12)
    assert loop.static_phase_error(cycles, ref, fb) == pytest.approx(30e-12, abs=0.5e-12)
    assert loop.static_phase_error(cycles, fb, ref) == pytest.approx(-30e-12, abs=0.5e-12)


def test_static_error_needs_forty_fine_cycles_and_hold():
    cycles, _ = loop.parse_logic_log(log_text(run_entries(hold_at=90)))
    ref, fb = edges_with_offset(cycles, 30e-12, 500e-12)
    assert loop.static_phase_error(cycles, ref, fb) is None
    cycles, _ = loop.parse_logic_log(log_text(run_entries(hold_at=1000)))
    assert loop.static_phase_error(cycles, ref, fb) is None


def test_high_times():
    rises = np.array([0.0, 20e-9, 40e-9])
    falls = np.array([10e-9, 24e-9, 50e-9])
    assert loop.high_times(rises, falls) == pytest.approx([10e-9, 4e-9, 10e-9])


NETLIST = """
.subckt cell a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt pll a y vdd vss
x1 a b vdd vss cell
x2 b c vdd vss cell
x3 c 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
c1 y vss 1f
.ends
"""


def test_device_count_walks_the_hierarchy():
    assert loop.count_devices(NETLIST) == 6
    with pytest.raises(SimulationFailed):
        loop.count_devices(NETLIST, top="missing")
