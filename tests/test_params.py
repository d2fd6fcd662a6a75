import math

import numpy as np
import pytest

from brefab import params
from brefab.loop import SimulationFailed
from brefab.params import MissingFigure
from tests.ring_edges import pwl_points, stepped_edges

LOG = """\
Circuit: bbpd sampler flips at the default window trim
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 341
probe bb_late 0 0
probe bb_late 6.4E-11 1
probe bb_late 3.2E-11 0
params_done
"""


def test_probes_of_a_log():
    assert params.probes(LOG) == {"bb_late": [(0.0, 0), (64e-12, 1), (32e-12, 0)]}
    with pytest.raises(MissingFigure, match="garbled"):
        params.probes("probe bb_late 3.2E-11 high\n")


def test_clean_log_passes():
    assert params.check_log("pump", 0, LOG) == LOG


@pytest.mark.parametrize("code, log", [
    (0, LOG.replace("params_done\n", "")),
    (0, LOG + "Error: no such vector v(osc)\n"),
    (0, LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"),
    (1, LOG),
])
def test_truncated_or_failed_log_raises(code, log):
    with pytest.raises(SimulationFailed):
        params.check_log("pump", code, log)


def test_bisection_finds_a_known_step_from_either_side():
    flip = 37.3e-12

    def late(delay):
        return int(delay > flip)

    low, high = params.bisect(late, -128e-12, 128e-12, 9, low_state=0)
    assert low < flip < high
    assert high - low == pytest.approx(256e-12 / 2 ** 9)

    def early(delay):
        return int(delay < -flip)

    low, high = params.bisect(early, -128e-12, 128e-12, 9, low_state=1)
    assert low < -flip < high


def test_bisection_raises_without_a_flip_or_with_the_sign_swapped():
    with pytest.raises(MissingFigure, match="no flip"):
        params.bisect(lambda delay: int(delay > 200e-12), -128e-12, 128e-12, 9, low_state=0)
    with pytest.raises(MissingFigure, match="no flip"):
        params.bisect(lambda delay: int(delay < 37e-12), -128e-12, 128e-12, 9, low_state=0)


def test_flip_from_a_logged_search():
    records = params.probes(LOG)["bb_late"]
    assert params.flip(records, -128e-12, 128e-12, 3, low_state=0) == pytest.approx(48e-12)


def test_flip_rejects_a_search_that_went_astray_or_stopped_short():
    with pytest.raises(MissingFigure, match="probe at"):
        params.flip([(0.0, 0), (-64e-12, 1), (32e-12, 0)], -128e-12, 128e-12, 3, low_state=0)
    with pytest.raises(MissingFigure, match="2 probes"):
        params.flip([(0.0, 0), (64e-12, 1)], -128e-12, 128e-12, 3, low_state=0)


def test_segment_frequencies_take_the_last_periods():
    first = np.arange(0, 20) * 1e-9 + 0.3e-9
    second = 20e-9 + np.arange(1, 12) * 2e-9
    edges = np.concatenate([first, second])
    # a slow start in the first segment is left out
    edges[1] += 0.4e-9
    found = params.segment_frequencies([(0, 20e-9), (20e-9, 43e-9)], edges)
    assert found == pytest.approx([1e9, 0.5e9])


def test_segment_with_too_few_edges_raises():
    with pytest.raises(MissingFigure, match="ring edges"):
        params.segment_frequencies([(0, 5e-9)], np.arange(5) * 1e-9 + 0.5e-9)


def test_chain_delay_traces_each_hop():
    osc = np.arange(0, 40) * 1.25e-9
    ck = osc + 0.1e-9
    o0 = ck[::2][3:] + 0.2e-9
    fb = np.array([o0[5] + 0.9e-9])
    # the output lags the input by more than an osc period, which the trace must not lose
    assert params.chain_delay([osc, ck, o0, fb], 0) == pytest.approx(1.2e-9)
    with pytest.raises(MissingFigure):
        params.chain_delay([osc, np.array([])], 0)


def test_reset_pulse_of_overlapping_pulses():
    time = np.linspace(0, 10e-9, 10001)
    up = np.where((time > 6.10e-9) & (time < 6.55e-9), 1.8, 0.0)
    down = np.where((time > 6.12e-9) & (time < 6.60e-9), 1.8, 0.0)
    assert params.reset_pulse(time, up, down, 0.9, after=5e-9) == pytest.approx(0.43e-9, abs=2e-12)
    with pytest.raises(MissingFigure):
        params.reset_pulse(time, up, down * 0, 0.9, after=5e-9)


def test_ring_guess_meets_its_measured_corners():
    estimate = {(0, 0): 1e9, (0, 255): 1.3e9, (31, 0): 0.25e9, (31, 255): 0.35e9}
    guess = params.RingGuess(estimate)
    for key, value in estimate.items():
        assert guess(*key) == pytest.approx(value)
    assert guess(0, 0) > guess(16, 0) > guess(31, 0)


def complete():
    result = {key: 1.0 for key in params.KEYS}
    result.update(corner="tt", ring_codes=[0, 128, 255], ring_hz=[[1e9, 1.1e9, 1.2e9]] * 32,
                  kp_bands=[6, 23], kp_per_v=[0.24, 0.25], icp_up_a=[80e-6] * 16, icp_dn_a=[80e-6] * 16)
    return result


def test_check_accepts_a_complete_set():
    params.check(complete())


@pytest.mark.parametrize("change", [
    lambda result: result.pop("t_div_s"),
    lambda result: result.update(icp_up_a=[80e-6] * 15),
    lambda result: result.update(ring_hz=[[1e9, 1.1e9]] * 32),
    lambda result: result.update(c2_f=math.inf),
])
def test_check_rejects_missing_or_misshapen_entries(change):
    result = complete()
    change(result)
    with pytest.raises(MissingFigure):
        params.check(result)


NETLIST = """\
.subckt ring a b vdd vss
X0 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X1 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X2 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28 as=1.45 ps=10.58 w=5 l=0.5
X3 vss b c1 vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 s1 c1 sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
X5 vss b c1 vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X6 s1 c1 sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
X7 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
xm8 vss b c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2
xm9 vss b c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2
.ends ring
.subckt other b c1 vss
X0 vss b c1 vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15  $ one load
.ends other
"""


def test_merge_mirrored_counts_copies_within_a_subcircuit():
    merged = params.merge_mirrored(NETLIST).splitlines()
    # four copies, one with a source area of its own: the mean junction keeps each node's total, and the
    # merged device takes drain and source in name order
    words = merged[1].split()
    assert words[:6] == ["X0", "p1", "a", "vdd", "vdd", "sky130_fd_pr__pfet_01v8_lvt"]
    values = dict(word.split("=") for word in words[6:])
    assert float(values["m"]) == float(values["mult"]) == 4
    assert float(values["as"]) == pytest.approx(0.7) and float(values["ps"]) == pytest.approx(5.28)
    assert float(values["ad"]) == pytest.approx((3 * 0.7 + 1.45) / 4)
    assert float(values["pd"]) == pytest.approx((3 * 5.28 + 10.58) / 4)
    assert merged[2].startswith("X3 ") and merged[2].endswith("mult=2 m=2")
    assert merged[3] == "X4 s1 c1 sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45 mult=2 m=2"
    # no junctions given: the kit's defaults are not linear in the count, so these stay as written
    assert merged[4:6] == NETLIST.splitlines()[9:11]
    # a copy in another subcircuit is not a copy, and its comment is kept
    assert merged[8].endswith("$ one load")
    assert len(merged) == len(NETLIST.splitlines()) - 5


def test_lean_context_needs_its_netlist(tmp_path):
    ctx = params.bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "missing.spice", "tt", 1.8)
    with pytest.raises(FileNotFoundError):
        params.lean(ctx)
    (tmp_path / "cells.spice").write_text(NETLIST)
    ctx.netlist = tmp_path / "cells.spice"
    child = params.lean(ctx)
    assert child.netlist != ctx.netlist and child.netlist.read_text() == params.merge_mirrored(NETLIST)


def test_merge_mirrored_reads_continued_lines_whole():
    text = (".subckt ring a vdd\n"
            "X0 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28\n+ as=0.7 ps=5.28 w=5 l=0.5\n"
            "X1 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28\n+ as=1.45 ps=10.58 w=5 l=0.5\n"
            "X2 vdd a p2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28\n+ as=0.7 ps=5.28 w=5 l=0.5\n"
            ".ends ring\n")
    merged = params.merge_mirrored(text).splitlines()
    assert merged == [".subckt ring a vdd",
                      "X0 p1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.075 as=0.7 pd=7.93 ps=5.28 "
                      "mult=2 m=2",
                      "X2 vdd a p2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28  as=0.7 ps=5.28 w=5 l=0.5",
                      ".ends ring"]


MIRRORED = """\
.subckt cell a b g vss
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=2.0 w=0.42 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.1 ps=1.0 w=0.42 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15 mult=2 m=2
X4 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.3 as=0.1 ps=1.0 w=0.42 l=0.15
X5 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.3 as=0.1 ps=1.0 w=0.42 l=0.15
X6 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X7 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X8 b a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt other a b g vss
X9 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=2.0 w=0.42 l=0.15
.ends
"""


def merged_lines():
    return {line.split()[0]: line for line in params.merge_mirrored(MIRRORED).splitlines() if line.strip()}


def test_merge_mirrored_sums_swapped_copies_and_their_junctions():
    lines = merged_lines()
    assert "X2" not in lines and "X3" not in lines
    words = dict(word.split("=") for word in lines["X1"].split()[6:])
    # four devices: drain a, source b; the drain areas 0.1, 0.1 (X2's source), 0.1, 0.1 and sources 0.3, 0.5,
    # 0.1, 0.1, with X3 counted twice
    assert lines["X1"].split()[1:5] == ["a", "g", "b", "vss"]
    assert float(words["m"]) == 4 and float(words["mult"]) == 4
    assert float(words["ad"]) == pytest.approx(0.1)
    assert float(words["as"]) == pytest.approx((0.3 + 0.5 + 2 * 0.1) / 4)
    assert float(words["ps"]) == pytest.approx((2.0 + 3.0 + 2 * 1.0) / 4)
    assert float(words["pd"]) == pytest.approx(1.0)


def test_merge_mirrored_keeps_copies_with_a_short_perimeter_and_lone_devices_verbatim():
    lines = merged_lines()
    assert "X4" in lines and "X5" in lines
    assert lines["X9"] == MIRRORED.splitlines()[11]
    assert lines["X4"] == MIRRORED.splitlines()[4]


def test_merge_mirrored_merges_capacitors_only_on_the_same_plates():
    lines = merged_lines()
    assert "X7" not in lines and "m=2" in lines["X6"]
    assert lines["X8"] == "X8 b a sky130_fd_pr__cap_mim_m3_1 w=2 l=2"


def test_merge_mirrored_leaves_a_garbled_device_alone():
    device = "a g a a sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=x"
    text = f".subckt c a g\nX1 {device}\nX2 {device}\n.ends\n"
    assert params.merge_mirrored(text).splitlines()[1:3] == text.splitlines()[1:3]


def test_device_totals_of_a_known_netlist():
    totals = params.device_totals(MIRRORED)
    assert totals[("w", "cell", "sky130_fd_pr__nfet_01v8", 0.15, "g", "vss", frozenset("ab"))] == pytest.approx(4 * 0.42)
    assert totals[("area", "cell", "sky130_fd_pr__nfet_01v8", "b")] == pytest.approx(0.3 + 0.5 + 2 * 0.1)
    assert totals[("perimeter", "cell", "sky130_fd_pr__nfet_01v8", "vss")] == pytest.approx(2.0)
    assert totals[("mim", "cell", "sky130_fd_pr__cap_mim_m3_1", "a", "b")] == pytest.approx(8)
    assert totals[("mim", "cell", "sky130_fd_pr__cap_mim_m3_1", "b", "a")] == pytest.approx(4)


@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("1e+06u", 1.0), ("0.42", 0.42), ("2MEG", 2e6),
                                         ("-3.5p", -3.5e-12), ("10f", 1e-14), (".5", 0.5), ("7k", 7e3)])
def test_spice_number_reads_the_scale_letter(text, value):
    assert params.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1x", "0.5um", "w=1", "1e"])
def test_spice_number_fails_on_garbled_text(text):
    with pytest.raises(ValueError):
        params.spice_number(text)


def test_merged_reads_kit_cells_written_with_scale_letters():
    cell = (".subckt inv A VGND VNB VPB VPWR Y\n"
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends inv\n")
    assert params.merged(MIRRORED + cell).endswith(cell)
    totals = params.device_totals(cell)
    assert totals[("w", "inv", "sky130_fd_pr__nfet_01v8", 0.15, "A", "VNB", frozenset(("Y", "VGND")))] == \
        pytest.approx(1.3)


def test_merged_keeps_every_device_total_of_a_known_netlist():
    merged = params.merged(MIRRORED)
    assert merged == params.merge_mirrored(MIRRORED)
    assert params.device_totals(merged) == pytest.approx(params.device_totals(MIRRORED))


def test_merged_fails_where_a_merge_would_change_a_total(monkeypatch):
    garbled = params.merge_mirrored(MIRRORED).replace(" m=", " m=1", 1)
    monkeypatch.setattr(params, "merge_mirrored", lambda text: garbled)
    with pytest.raises(params.SimulationFailed, match="device total"):
        params.merged(MIRRORED)


def test_lean_writes_the_checked_merge(tmp_path):
    (tmp_path / "cells.spice").write_text(MIRRORED)
    ctx = params.bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    assert params.lean(ctx).netlist.read_text() == params.merge_mirrored(MIRRORED)


def fake_gains(monkeypatch, tmp_path, table, kp, supply, missing=None, drift=0.0, divides=(8, 16)):
    """gains with each run's ring edges made at the frequency that the given k_p, supply gain and the run's
    steps of vp set; kp_n runs drift by drift a second."""
    (tmp_path / "cells.spice").write_text(NETLIST)
    ctx = params.bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    plans = {}

    def run(ctx, name, text):
        steps, stop = None, None
        for line in text.splitlines():
            if line.startswith("alter @vdvp[pwl]"):
                steps = pwl_points(line)
            elif line.startswith("tran"):
                stop = float(line.split()[2])
            elif line.startswith("write"):
                plans[line.split()[1][:-4]] = (steps, stop)
        return params.DONE

    monkeypatch.setattr(params, "run", run)

    def edges(ctx, name):
        if name == missing:
            raise MissingFigure(f"{name}: no such raw file")
        band = int(name.split("_b")[1].split("_")[0])
        steps, stop = plans[name]
        if name.startswith("kp"):
            divide = int(name.split("_n")[1].split("_")[0])
            return stepped_edges(divide * params.FREF, kp[band], steps, stop, drift)
        base = table[band][1]
        frequency = base * (1 + (-1 if name.endswith("1750mv") else 1) * params.SUPPLY_SWING * supply)
        return np.arange(1, 200) / frequency

    monkeypatch.setattr(params, "ring_edges", edges)
    return params.gains(ctx, table, divides)


def gains_table():
    return [[f * 0.8, f, f * 1.2] for f in 1.2e9 / (1 + 0.1 * np.arange(32))]


def test_gains_at_the_operating_points_and_the_table(monkeypatch, tmp_path):
    table = gains_table()
    kp = {band: 0.2 + 0.002 * band for band in range(32)}
    points, found, supply, fast = fake_gains(monkeypatch, tmp_path, table, kp, 0.18)
    # 400 MHz is nearest band 20 (400 MHz) and 800 MHz band 5 (800 MHz), both at code 128
    assert points == [(8, 20, 128), (16, 5, 128)] and fast == 5
    assert found == pytest.approx([kp[20], kp[5]], rel=2e-3)
    assert supply == pytest.approx(0.18, rel=1e-6)
    _, _, falling, _ = fake_gains(monkeypatch, tmp_path, table, kp, -0.14)
    assert falling == pytest.approx(-0.14, rel=1e-6)


def test_gains_take_out_the_ring_drift(monkeypatch, tmp_path):
    kp = {band: 0.2 for band in range(32)}
    # 0.1% over the 250 ns run, as the floating band plates give; without the correction k_p reads 1% off
    _, found, _, _ = fake_gains(monkeypatch, tmp_path, gains_table(), kp, 0.18, drift=4e3)
    assert found == pytest.approx([0.2, 0.2], rel=2e-3)


def test_gains_of_every_divide(monkeypatch, tmp_path):
    kp = {band: 0.2 + 0.002 * band for band in range(32)}
    points, found, _, fast = fake_gains(monkeypatch, tmp_path, gains_table(), kp, 0.18, divides=range(8, 17))
    assert [divide for divide, _, _ in points] == list(range(8, 17)) and fast == 5
    assert found == pytest.approx([kp[band] for _, band, _ in points], rel=2e-3)


def test_gains_without_a_run_raise(monkeypatch, tmp_path):
    with pytest.raises(MissingFigure, match="kp_n8_b20"):
        fake_gains(monkeypatch, tmp_path, gains_table(), {band: 0.2 for band in range(32)}, 0.18,
                   missing="kp_n8_b20")


def test_slope_at_vref_of_known_frequencies():
    # 800 MHz, +-1% at +-0.05 V: 0.2 /V; a linear drift of 0.3 MHz a segment comes out
    assert params.slope_at_vref(800e6, 808e6, 792e6, 800e6) == pytest.approx(0.2, rel=1e-9)
    assert params.slope_at_vref(800e6, 808.3e6, 792.6e6, 800.9e6) == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(MissingFigure):
        params.slope_at_vref(800e6, 792e6, 808e6, 800e6)
    with pytest.raises(MissingFigure):
        params.slope_at_vref(800e6, 808e6, float("nan"), 800e6)


def test_lock_code_between_the_measured_codes():
    row = [700e6, 800e6, 900e6]
    assert params.lock_code(row, 800e6) == 128
    assert params.lock_code(row, 850e6) == 192
    assert params.lock_code(row, 950e6) == 255
    assert params.lock_code([None, 800e6, 900e6], 750e6) == 128
    with pytest.raises(MissingFigure):
        params.lock_code([None, 800e6, None], 800e6)


def test_vp_steps_count_the_end_of_each_level():
    points, windows = params.vp_steps()
    assert [level for _, level in points[::2]] == [0.0, params.KP_STEP, -params.KP_STEP, 0.0]
    assert windows[0] == pytest.approx((params.KP_START - params.KP_COUNT, params.KP_START))
    assert all(later[1] - earlier[1] == pytest.approx(params.KP_SEGMENT)
               for earlier, later in zip(windows, windows[1:]))


def test_check_accepts_entries_missing_away_from_code_128():
    result = complete()
    result["ring_hz"] = [[None, 1.1e9, None]] * 30 + [[1e9, 1.1e9, 1.2e9]] * 2
    params.check(result)
    result["ring_hz"] = [[1e9, None, 1.2e9]] + [[1e9, 1.1e9, 1.2e9]] * 31
    with pytest.raises(MissingFigure, match="code 128"):
        params.check(result)


# bands 6.5% apart, band 0 at 1.1 GHz: 800 MHz is nearest band 5 (802.9 MHz), 400 MHz band 16 (410.0 MHz)
COLUMN = [1.1e9 / 1.065 ** band for band in range(32)]


def test_curve_bands_span_the_outer_ratios_and_the_margin():
    assert params.curve_bands(COLUMN, range(8, 17), 3) == list(range(2, 20))
    assert params.curve_bands(COLUMN, [16, 8], 0) == list(range(5, 17))
    assert params.curve_bands(COLUMN, (16,), 0) == [5]
    assert params.curve_bands(COLUMN, (16,), 1) == [4, 5, 6]
    # the margin stops at the end bands
    assert params.curve_bands(COLUMN, range(8, 17), 10) == list(range(0, 27))
    assert params.curve_bands([2 * value for value in COLUMN], (16,), 2) == list(range(14, 19))
    assert params.curve_bands([value / 2 for value in COLUMN], (8,), 3) == list(range(2, 9))
    assert params.curve_bands([value / 3 for value in COLUMN], (8, 9), 3) == list(range(0, 4))
    with pytest.raises(MissingFigure, match="31 bands"):
        params.curve_bands(COLUMN[:31], (16,), 0)


def fake_sweeps(monkeypatch, tmp_path, missing=None):
    """Every deck the tuning writes, and each sweep's ring edges at the frequency of its segments."""
    (tmp_path / "cells.spice").write_text(NETLIST)
    ctx = params.bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    decks = {}
    monkeypatch.setattr(params, "run", lambda ctx, name, text: decks.setdefault(name, text) and params.DONE)

    def frequency(band, code):
        return COLUMN[band] * (1 + 0.1 * (code - 128) / 128)

    guess = params.RingGuess({(band, code): frequency(band, code) for band in (0, 31) for code in (0, 255)})

    def edges(ctx, name):
        if name == missing:
            raise MissingFigure(f"{name}: no such raw file")
        code, first = (int(part[1:]) for part in name.split("_")[1:3])
        found = []
        for band, (start, stop) in zip(range(first, first + params.GROUP),
                                       params.band_sweep(guess, list(range(first, first + 8)), code, name)[1]):
            periods = np.arange(1, 200) / frequency(band, code)
            found += list(start + periods[start + periods <= stop])
        return np.array(found)

    monkeypatch.setattr(params, "ring_edges", edges)
    return ctx, guess, decks, frequency


def test_tune_bands_measures_code_128_everywhere_and_the_curves_it_needs(monkeypatch, tmp_path):
    ctx, guess, decks, frequency = fake_sweeps(monkeypatch, tmp_path)
    table = params.tune_bands(ctx, guess, range(8, 17), margin=3)
    # bands 2 to 19 whole; band 0, 1 come with their group, bands 20 to 31 at code 128 only
    for band, row in enumerate(table):
        assert row[1] == pytest.approx(frequency(band, 128), rel=1e-9)
        if band <= 19:
            assert row[0] == pytest.approx(frequency(band, 0), rel=1e-9)
            assert row[2] == pytest.approx(frequency(band, 255), rel=1e-9)
        else:
            assert row[0] is None and row[2] is None
    assert sorted(decks) == ["ring_tuning_c128", "ring_tuning_ends"]
    written = {name: [line.split()[1] for line in text.splitlines() if line.startswith("write")]
               for name, text in decks.items()}
    assert written == {"ring_tuning_c128": ["tune_c128_b0.raw", "tune_c128_b8.raw", "tune_c128_b16.raw",
                                            "tune_c128_b24.raw"],
                       "ring_tuning_ends": ["tune_c0_b0.raw", "tune_c0_b8.raw", "tune_c0_b16.raw",
                                            "tune_c255_b0.raw", "tune_c255_b8.raw", "tune_c255_b16.raw"]}


def test_a_sweep_that_stops_early_keeps_the_whole_group_segments():
    guess = params.RingGuess({(0, 0): 1.0e9, (0, 255): 1.2e9, (31, 0): 0.3e9, (31, 255): 0.36e9})
    whole, segments = params.band_sweep(guess, list(range(16, 24)), 255, "tune_c255_b16")
    short, kept = params.band_sweep(guess, list(range(16, 20)), 255, "tune_c255_b16")
    assert kept == segments[:4]
    tran = [line for line in whole if line.startswith("tran")][0].split()
    stopped = [line for line in short if line.startswith("tran")][0].split()
    assert stopped[1] == tran[1] and float(stopped[2]) == pytest.approx(kept[-1][1], rel=1e-3)
    assert float(stopped[2]) < float(tran[2])


def test_sweep_rejects_bands_that_do_not_start_a_group(monkeypatch, tmp_path):
    ctx, guess, _, _ = fake_sweeps(monkeypatch, tmp_path)
    with pytest.raises(ValueError, match="do not start a group"):
        params.sweep(ctx, guess, [(0, [1, 2, 3])], "ring_tuning_ends", "test")
    with pytest.raises(ValueError, match="do not start a group"):
        params.sweep(ctx, guess, [(0, [8, 10])], "ring_tuning_ends", "test")


def test_tune_bands_without_a_sweep_raise(monkeypatch, tmp_path):
    ctx, guess, _, _ = fake_sweeps(monkeypatch, tmp_path, missing="tune_c255_b8")
    with pytest.raises(MissingFigure, match="tune_c255_b8"):
        params.tune_bands(ctx, guess, range(8, 17), margin=3)


def test_tune_bands_writes_the_sweeps_of_tune(monkeypatch, tmp_path):
    ctx, guess, decks, _ = fake_sweeps(monkeypatch, tmp_path)
    params.tune(ctx, guess)
    params.tune_bands(ctx, guess, range(8, 17), margin=3)

    def sweeps(text):
        lines = text.split(".control")[1].splitlines()
        starts = [index for index, line in enumerate(lines) if line.startswith("alter vcode0_level")]
        return {lines[index + 15]: lines[index:index + 17] for index in starts}

    whole = sweeps(decks["ring_tuning"])
    found = {**sweeps(decks["ring_tuning_c128"]), **sweeps(decks["ring_tuning_ends"])}
    assert len(whole) == 12 and len(found) == 10
    for key, lines in found.items():
        if key.startswith(("write tune_c0_b16", "write tune_c255_b16")):
            # stopped after band 19: the same codes, vp and step, the band levels the same up to there
            assert lines[:8] == whole[key][:8] and lines[13] == whole[key][13]
            assert lines[-3].split()[1] == whole[key][-3].split()[1]
            for index in range(8, 13):
                assert whole[key][index].startswith(lines[index].rsplit(" ", 3)[0] + " ")
        else:
            assert lines == whole[key]


def test_clock_points_move_one_edge():
    plain = params.clock_points(1.8, 4)
    kicked = params.clock_points(1.8, 4, 200e-12, 2)
    assert len(plain) == len(kicked) == 1 + 4 * 4
    moved = [(a, b) for a, b in zip(plain, kicked) if a != b]
    assert moved == [(plain[9], kicked[9]), (plain[10], kicked[10])]
    assert kicked[9][0] - plain[9][0] == pytest.approx(200e-12)


def test_kick_gain_of_known_edges():
    kicked = 62e-9
    early = np.arange(1e-9, 200e-9, 1.25e-9)
    # the late run's edges 0.35 x 400 ps earlier from the kick on
    late = early - np.where(early > kicked, 0.35 * 2 * params.KICK, 0.0)
    assert params.kick_gain(late, early, kicked) == pytest.approx(0.35, rel=1e-9)
    with pytest.raises(MissingFigure, match="wrong way"):
        params.kick_gain(early, late, kicked)
    with pytest.raises(MissingFigure, match="ring edges"):
        params.kick_gain(late, early[:20], kicked)
