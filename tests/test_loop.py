from pathlib import Path

import numpy as np
import pytest

from brefab import loop, raw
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


# transistor run

from brefab import cycles, netlist, settling, tuning  # noqa: E402

OSC_PERIOD = 1.25e-9


def divided(count, edges=6, delay=0.83e-9, start=3e-9):
    osc = start + np.arange(edges * 17 + 40) * OSC_PERIOD
    fb = osc[5 + np.arange(edges) * count] + delay
    return fb, osc


@pytest.mark.parametrize("count", [15, 16, 17])
def test_period_count_finds_the_modulus(count):
    fb, osc = divided(count)
    assert cycles.period_counts(fb, osc) == [count] * 5


def test_period_count_is_not_split_by_a_delay_of_whole_periods():
    for delay in (0.0, OSC_PERIOD, 0.5 * OSC_PERIOD, 0.99 * OSC_PERIOD):
        fb, osc = divided(16, delay=delay)
        assert cycles.period_counts(fb, osc) == [16] * 5


def test_period_count_catches_one_short_period():
    fb, osc = divided(16)
    fb[3:] -= OSC_PERIOD
    assert cycles.period_counts(fb, osc) == [16, 16, 15, 16, 16]


def test_period_count_needs_edges():
    fb, osc = divided(16)
    with pytest.raises(cycles.CycleCheckError):
        cycles.period_counts(fb[:1], osc)
    with pytest.raises(cycles.CycleCheckError):
        cycles.period_counts(fb, osc[:1])
    with pytest.raises(cycles.CycleCheckError):
        cycles.period_counts(fb, osc[:40])


def good_cycles():
    return [cycles.Cycle(offset, offset * 0.9, offset * 0.8, int(offset > 0), 0, 0)
            for offset in cycles.OFFSETS_PS]


def test_judge_passes_corrections_of_the_right_sign():
    assert cycles.judge(good_cycles(), [16] * 11) == 1


def test_judge_catches_a_wrong_count():
    assert cycles.judge(good_cycles(), [16] * 5 + [15] + [16] * 5) == 0
    assert cycles.judge(good_cycles(), [16] * 5 + [17] + [16] * 5) == 0
    assert cycles.judge(good_cycles(), [16] * 11, divide=15) == 0


def test_judge_catches_a_swapped_sign():
    swapped_pump = good_cycles()
    swapped_pump[2].pump_ps = -swapped_pump[2].pump_ps
    assert cycles.judge(swapped_pump, [16] * 11) == 0
    swapped_decision = good_cycles()
    swapped_decision[3].bb_late = 1 - swapped_decision[3].bb_late
    assert cycles.judge(swapped_decision, [16] * 11) == 0


def test_judge_needs_both_signs_and_some_cycles():
    one_sign = [cycle for cycle in good_cycles() if cycle.error_ps > 0]
    assert cycles.judge(one_sign, [16] * 11) == 0
    assert cycles.judge([], [16] * 11) == 0
    assert cycles.judge(good_cycles(), []) == 0


def test_high_time_of_a_pulse():
    t = np.array([0, 1, 2, 3, 4, 5.0]) * 1e-9
    v = np.array([0, 0, 1.8, 1.8, 0, 0])
    assert cycles.high_time(t, v, 0.9, 0, 5e-9) == pytest.approx(2e-9)
    assert cycles.high_time(t, v, 0.9, 2.5e-9, 5e-9) == pytest.approx(1e-9)


@pytest.mark.parametrize("content", [b"", b"Title: x\nDate: y\n", b"nonsense"])
def test_transistor_check_fails_on_a_bad_raw_file(tmp_path, content):
    path = tmp_path / "transistor.raw"
    path.write_bytes(content)
    with pytest.raises(Exception) as caught:
        cycles.check(path, 1.8)
    assert isinstance(caught.value, (raw.RawFileError, cycles.CycleCheckError))


def test_transistor_check_fails_without_a_raw_file(tmp_path):
    with pytest.raises(raw.RawFileError):
        cycles.check(tmp_path / "missing.raw", 1.8)


# tuning and the behavioural models

def test_divider_delay_takes_the_edge_that_does_not_move_with_frequency():
    runs = []
    for period in (1.25e-9, 1.4e-9, 1.1e-9):
        # delays to the last four oscillator edges before fb, the second of which ends the count
        last = 1.7e-9 - period
        delays = [[last + back * period for back in range(4)]]
        runs.append(tuning.RingRun(5, 100, 0.0, 1 / period, 80e-6, delays, 3e-9))
    delay, back = tuning.divider_delay(runs)
    assert delay == pytest.approx(1.7e-9)
    assert back == 1


def test_divider_delay_needs_samples():
    with pytest.raises(Exception):
        tuning.divider_delay([tuning.RingRun(5, 100, 0.0, 8e8, 80e-6, [[1e-9, 2e-9, 3e-9, 4e-9]], 3e-9)])


def test_ring_fit_recovers_a_curve():
    currents = np.array([70, 75, 80, 85, 90.0]) * 1e-6
    runs = [tuning.RingRun(5, 100, 0.0, 1e13 * current - 2e16 * current ** 2, current, [], 0.0)
            for current in currents]
    (coefficients, scale, error) = tuning.fit_ring(runs)
    assert error < 1e-9
    assert np.polyval(coefficients, 82e-6 / scale) == pytest.approx(1e13 * 82e-6 - 2e16 * 82e-6 ** 2)
    with pytest.raises(Exception):
        tuning.fit_ring(runs[:3])


RING = """
.subckt ring ictl band0 en osc vdd vss
xmpdiode ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmpcopy nbias ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
xmndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
cw_ictl ictl vss 5f
xmps1 ptop1 ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=8 m=8
xmpi1 s1 s5 ptop1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
xmns1 nbot1 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=8 m=8
.ends ring
"""


def test_ring_input_keeps_the_control_devices():
    lines, both = settling.metered(netlist.subcircuit(RING, "ring"), keep_all=False)
    text = "\n".join(lines)
    assert both
    assert "vsense_p vdd vdd_meter_p 0" in lines
    assert "vsense_n vss_meter_n vss 0" in lines
    assert "xmpdiode ictl ictl vdd_meter_p vdd" in text
    assert "xmpcopy nbias ictl vdd vdd" in text
    assert "xmndiode nbias nbias vss_meter_n vss" in text
    assert "xmps1 vdd ictl vdd vdd" in text
    assert "xmns1 vss nbias vss vss" in text
    assert "cw_ictl" in text
    assert "xmpi1" not in text


def test_extracted_coupling_to_a_stage_node_ends_on_vss():
    extracted = RING.replace("cw_ictl ictl vss 5f", "cw_ictl ictl vss 5f\ncw1 ictl s5 0.4f\ncw2 s1 nbias 0.2f\ncw3 s1 s2 1f")
    lines, _ = settling.metered(netlist.subcircuit(extracted, "ring"), keep_all=False)
    assert "cw1 ictl vss 0.4f" in lines
    assert "cw2 vss nbias 0.2f" in lines
    assert not any(line.startswith("cw3") for line in lines)


def test_metered_ring_keeps_every_device():
    text = settling.metered_ring(netlist.subcircuit(RING, "ring"))
    assert text.startswith(".subckt ring_metered ictl band0 en osc vdd vss")
    assert "xmpi1 s1 s5 ptop1 vdd" in text
    assert "xmps1 ptop1 ictl vdd vdd" in text
    assert "xmndiode nbias nbias vss_meter_n vss" in text


def test_effective_current_is_the_harmonic_mean():
    assert settling.effective(80e-6, 80e-6) == pytest.approx(80e-6)
    assert settling.effective(60e-6, 120e-6) == pytest.approx(80e-6)


def test_ring_without_a_control_diode_fails():
    with pytest.raises(netlist.NetlistError):
        settling.metered(netlist.subcircuit(RING.replace("xmpdiode ictl ictl", "xmpdiode ictl x"), "ring"))


def test_missing_subcircuit_or_instance_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuit(RING, "pll")
    with pytest.raises(netlist.NetlistError):
        netlist.instance_of(netlist.subcircuit(RING, "ring"), "divider")


PLL = """
.subckt pll ref_in osc_out en band0 ictl_pin vdd vss
xbias en nflat vref vdd vss bias
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fb up dn vdd vss pfd
xlpf vp vref vdd vss lpf
xring ictl band0 en osc vdd vss ring
xdivider osc reload fb vdd vss divider
xoutbuf osc osc_out vdd vss outbuf
.ends
"""
CELLS = RING + """
.subckt lpf vp vref vdd vss
r1 vp vref 17k
.ends
"""


def test_tuning_pll_meters_the_ring_and_offsets_vp():
    text = tuning.tuning_pll(PLL, CELLS)
    assert text.startswith(".subckt ring_metered")
    lines = text[text.index(".subckt pll_tuning"):].splitlines()
    assert lines[0].startswith(".subckt pll_tuning ref_in")
    assert "xring ictl band0 en osc vdd vss ring_metered" in lines
    assert "vvp vref_offset vref dc 0" in lines
    assert "xlpf vp vref_offset vdd vss lpf" in lines
    assert not any(line.startswith(("xrefbuf", "xpfd")) for line in lines)
    assert "xdivider osc reload fb vdd vss divider" in lines


def test_settling_pll_swaps_only_the_ring_and_divider(monkeypatch):
    behaviour = settling.Behaviour(5, (-1e8, 9e8, 8e7), 80e-6, 0.8e-9, 0.7e-9, 1.3)
    divider = netlist.Subcircuit("divider", ["osc", "reload", "fb", "vdd", "vss"])
    monkeypatch.setattr(netlist, "subcircuit",
                        lambda text, name, real=netlist.subcircuit: divider if name == "divider" else real(text, name))
    text = settling.settling_pll(PLL, CELLS, behaviour)
    top = text[text.index(".subckt pll_settling"):]
    assert "xring ictl band0 en osc vdd vss ring_frequency ring_behavioural" in top
    assert "xdivider osc reload fb vdd vss ring_frequency divider_behavioural" in top
    for line in ("xbias en nflat vref vdd vss bias", "xpfd ref fb up dn vdd vss pfd",
                 "xoutbuf osc osc_out vdd vss outbuf"):
        assert line in top
    assert "vstart start vss -1.300000" in text
    assert "td=7.000000e-10" in text


def test_probed_pll_meters_each_block_supply():
    pll = (".subckt pll a vdd vdd_clk vss\n"
           "xone a b vdd vss one\n"
           "xtwo b c vdd_clk vss two\n"
           "xquiet c vss quiet\n"
           ".ends\n")
    top = netlist.subcircuit(cycles.probed_pll(pll), "pll_probed")
    assert top.ports == ["a", "vdd", "vdd_clk", "vss", *cycles.PROBES]
    assert "xone a b vdd_xone vss one" in top.lines
    assert "xtwo b c vdd_clk_xtwo vss two" in top.lines
    assert "xquiet c vss quiet" in top.lines
    # the block side is the ammeter's positive node, so a drawing block reads positive power
    assert "vvdd_xone vdd_xone vdd 0" in top.lines
    assert "vvdd_clk_xtwo vdd_clk_xtwo vdd_clk 0" in top.lines
    assert cycles.block_supplies(pll) == {"one": ["i(v.xpll.vvdd_xone)"], "two": ["i(v.xpll.vvdd_clk_xtwo)"],
                                          "quiet": []}
    assert cycles.BLOCK_SUPPLY.fullmatch("i(v.xpll.vvdd_clk_xtwo)").group(2) == "two"


# model parameters from the tuning runs

LSB_CURRENT = 50e-9
FLOOR_CODES = 1416


def tuned(codes_and_offsets, gain=0.3, band=4, fit=((-2e16, 1e13, 0.0), 1.0), code=150.0):
    """Tuning of a ring whose control current is LSB_CURRENT (FLOOR_CODES + code) and whose
    frequency follows fit in the current, k_p gain at every code."""
    coefficients, scale = fit
    runs = []
    for code_value, offset in codes_and_offsets:
        current = LSB_CURRENT * (FLOOR_CODES + code_value)
        frequency = np.polyval(coefficients, current / scale) * (1 + gain * offset)
        runs.append(tuning.RingRun(band, code_value, offset, frequency, current, [], 3e-9))
    return tuning.RingTuning(band, code, runs, (coefficients, scale), 1e-5, 0.8e-9, 1.3, (0, 1))


STANDARD = [(96, 0.0), (160, 0.0), (150, 0.0), (150, -0.3), (150, 0.3)]


def test_code_line_recovers_the_current_in_either_order():
    for runs in (tuned(STANDARD).runs, tuned(STANDARD[::-1]).runs):
        slope, intercept = tuning.code_line(runs)
        assert slope == pytest.approx(LSB_CURRENT, rel=1e-9)
        assert intercept == pytest.approx(LSB_CURRENT * FLOOR_CODES, rel=1e-9)


def test_code_line_needs_two_codes_and_a_rising_current():
    with pytest.raises(Exception):
        tuning.code_line(tuned([(150, 0.0), (150, 0.3), (150, -0.3)]).runs)
    falling = tuned(STANDARD).runs
    for run in falling:
        run.current = 2e-4 - run.current
    with pytest.raises(Exception):
        tuning.code_line(falling)


def test_band_row_follows_the_fit_through_the_current_line():
    ring = tuned(STANDARD)
    row = tuning.band_row(ring, (0, 128, 255))
    expected = [np.polyval((-2e16, 1e13, 0.0), LSB_CURRENT * (FLOOR_CODES + code)) for code in (0, 128, 255)]
    assert row == pytest.approx(expected, rel=1e-9)
    assert row[2] / row[0] == pytest.approx(expected[2] / expected[0], rel=1e-9)


def test_band_row_fails_where_the_fit_falls():
    with pytest.raises(Exception):
        tuning.band_row(tuned(STANDARD, fit=((-2e16, 1e13, 0.0), -1.0)), (0, 128, 255))


PUMP = {"vref": 0.9, "icp_up_a": [20e-6 + 2e-6 * trim for trim in range(16)],
        "icp_dn_a": [21e-6 + 2e-6 * trim for trim in range(16)], "t_reset_s": 150e-12, "r_ohm": 17e3,
        "c2_f": 0.65e-12, "t_div_s": 850e-12}
SAMPLERS = {"tau_early_s": 70e-12, "tau_late_s": 72e-12, "offset_s": 2e-12}


class Context:
    corner = "tt"
    vdd = 1.8

    def __init__(self, folder):
        self.folder = folder


def step_ring(band=4):
    # a ring near 800 MHz at code 150: f = a I - b I^2 with I at 78.3 uA
    current = LSB_CURRENT * (FLOOR_CODES + 150)
    scale = 8e8 / (current - 1e3 * current ** 2)
    return tuned(STANDARD, band=band, fit=((-1e3 * scale, scale, 0.0), 1.0))


def test_step_parameters_keep_the_tuned_band_and_its_gain(monkeypatch, tmp_path):
    from brefab import model, params
    monkeypatch.setattr(params, "pump", lambda ctx: dict(PUMP))
    monkeypatch.setattr(params, "samplers", lambda ctx: dict(SAMPLERS))
    monkeypatch.setattr(params, "operating_kp", lambda ctx, band, code, frequency: 0.3)
    for band in (0, 4, 31):
        parameters = loop.step_parameters(Context(tmp_path), step_ring(band))
        assert model.choose_band(parameters, 16) == band
        assert parameters.kp(band) == pytest.approx(0.3, rel=1e-9)
        assert model.lock_code(parameters, band, 16) == pytest.approx(150, abs=1.5)
        assert parameters.icp(8) == pytest.approx(36.5e-6)
        figures = loop.parameter_figures(parameters, band)
        assert figures["r_kohm"] == pytest.approx(17.0)
        assert figures["t_reset_ps"] == pytest.approx(150.0)


def test_step_parameters_fail_on_a_garbled_pump(monkeypatch, tmp_path):
    from brefab import params
    monkeypatch.setattr(params, "pump", lambda ctx: {**PUMP, "icp_up_a": PUMP["icp_up_a"][:15]})
    monkeypatch.setattr(params, "samplers", lambda ctx: dict(SAMPLERS))
    monkeypatch.setattr(params, "operating_kp", lambda ctx, band, code, frequency: 0.3)
    with pytest.raises(SimulationFailed):
        loop.step_parameters(Context(tmp_path), step_ring())
    monkeypatch.setattr(params, "pump", lambda ctx: {**PUMP, "r_ohm": float("nan")})
    with pytest.raises(SimulationFailed):
        loop.step_parameters(Context(tmp_path), step_ring())


# band search at code 128

COLUMN = {0: 948e6, 1: 894e6, 2: 837e6, 3: 794e6, 4: 745e6}


def test_nearest_band_takes_the_nearer_of_the_bracketing_pair():
    assert tuning.nearest_band(COLUMN, 800e6) == 3
    assert tuning.nearest_band(COLUMN, 830e6) == 2
    assert tuning.nearest_band(dict(reversed(list(COLUMN.items()))), 800e6) == 3
    # a tie keeps the lower band, as the model's band search does
    assert tuning.nearest_band({0: 820e6, 1: 780e6}, 800e6) == 0


def test_nearest_band_at_the_ends_of_the_column():
    assert tuning.nearest_band({0: 790e6, 1: 740e6}, 800e6) == 0
    assert tuning.nearest_band({0: 950e6, 1: 900e6}, 800e6) == 1


def test_nearest_band_needs_the_bands_from_zero():
    with pytest.raises(Exception):
        tuning.nearest_band({}, 800e6)
    with pytest.raises(Exception):
        tuning.nearest_band({1: 900e6, 2: 850e6}, 800e6)
    with pytest.raises(Exception):
        tuning.nearest_band({0: 950e6, 2: 850e6}, 800e6)


def test_band_sweep_steps_the_band_pins_at_each_segment():
    from brefab import params
    def guess(band, code):
        return 1e9 / (1 + 0.05 * band)

    lines, segments = params.band_sweep(guess, [0, 1, 2, 3], 128, "sweep")
    assert len(segments) == 4
    first = params.START_NS * 1e-9 + params.SEGMENT_PERIODS / 0.97e9
    assert segments[0][1] - segments[0][0] == pytest.approx(first)
    assert segments[3][1] - segments[3][0] == pytest.approx(params.SEGMENT_PERIODS * 1.15 / 0.97e9)
    assert all(first[1] == second[0] for first, second in zip(segments, segments[1:]))
    band0 = next(line for line in lines if line.startswith("alter @vband0_level[pwl]"))
    band1 = next(line for line in lines if line.startswith("alter @vband1_level[pwl]"))
    # band bit 0 rises at the second segment and falls at the third; bit 1 rises at the third
    assert f"{segments[1][0] + 20e-12:.6g} 1" in band0 and f"{segments[2][0] + 20e-12:.6g} 0" in band0
    assert f"{segments[2][0] + 20e-12:.6g} 1" in band1
    assert any(line.startswith("tran ") for line in lines)


def column_context(monkeypatch, tmp_path, groups, decks):
    from brefab import params
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ring a vss\n"
                     + "".join(f"xm{index} a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3\n"
                               for index in range(4))
                     + ".ends\n")
    context = Context(tmp_path)
    context.netlist = cells
    frequencies = iter(groups)
    monkeypatch.setattr(params, "estimate_ring", lambda ctx: {(0, 0): 9e8, (0, 255): 1.1e9, (31, 0): 3e8,
                                                              (31, 255): 3.6e8})
    monkeypatch.setattr(params, "run", lambda ctx, name, text: decks.append((Path(ctx.netlist).read_text(), text)))
    monkeypatch.setattr(params, "oscillator_deck", lambda ctx, title, runs, options=(): " ".join(options))
    monkeypatch.setattr(params, "ring_edges", lambda ctx, name: None)
    monkeypatch.setattr(params, "segment_frequencies", lambda segments, edges: next(frequencies))
    return context


def test_band_column_runs_the_merged_ring_with_klu(monkeypatch, tmp_path):
    decks = []
    groups = [[950e6, 900e6, 850e6, 810e6, 795e6, 760e6, 730e6, 700e6]]
    column, band = tuning.band_column(column_context(monkeypatch, tmp_path, groups, decks), 800e6)
    assert band == 4
    assert column[3] == 810e6 and len(column) == 8
    (netlist_text, deck_text), = decks
    assert "mult=4 m=4" in netlist_text and "xm1 " not in netlist_text
    assert "option klu" in deck_text


def test_band_column_runs_a_second_group_while_the_last_band_is_fast(monkeypatch, tmp_path):
    decks = []
    first = [1.4e9 - 50e6 * band for band in range(8)]
    second = [1.0e9 - 30e6 * band for band in range(8)]
    column, band = tuning.band_column(column_context(monkeypatch, tmp_path, [first, second], decks), 800e6)
    assert len(decks) == 2 and len(column) == 16
    # bands 14 and 15 run at 820 and 790 MHz: the nearer is 15
    assert band == 15


def test_band_column_without_ring_edges_fails(monkeypatch, tmp_path):
    from brefab import params
    context = column_context(monkeypatch, tmp_path, [], [])

    def missing(ctx, name):
        raise params.MissingFigure(f"{name}: no raw file")

    monkeypatch.setattr(params, "ring_edges", missing)
    with pytest.raises(params.MissingFigure):
        tuning.band_column(context, 800e6)
