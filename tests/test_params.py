import math

import numpy as np
import pytest

from brefab import params
from brefab.loop import SimulationFailed
from brefab.params import MissingFigure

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


def test_merge_parallel_counts_exact_copies_within_a_subcircuit():
    merged = params.merge_parallel(NETLIST).splitlines()
    assert merged[1] == ("X0 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5 "
                         "mult=3 m=3")
    # another source area is another device
    assert merged[2].startswith("X2 ") and "m=" not in merged[2]
    assert merged[3].endswith("w=0.42 l=0.15 mult=2 m=2") and merged[3].startswith("X3 ")
    # capacitors and devices that already carry m stay as they are
    assert [line.split()[0] for line in merged[4:8]] == ["X4", "X6", "xm8", "xm9"]
    # a copy in another subcircuit is not a copy, and its comment is kept
    assert merged[10].endswith("$ one load")
    assert len(merged) == len(NETLIST.splitlines()) - 3


def test_lean_context_needs_its_netlist(tmp_path):
    ctx = params.bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "missing.spice", "tt", 1.8)
    with pytest.raises(FileNotFoundError):
        params.lean(ctx)
    (tmp_path / "cells.spice").write_text(NETLIST)
    ctx.netlist = tmp_path / "cells.spice"
    child = params.lean(ctx)
    assert child.netlist != ctx.netlist and "mult=3 m=3" in child.netlist.read_text()


def test_merge_parallel_reads_continued_lines_whole():
    text = (".subckt ring a vdd\n"
            "X0 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28\n+ as=0.7 ps=5.28 w=5 l=0.5\n"
            "X1 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28\n+ as=1.45 ps=10.58 w=5 l=0.5\n"
            "X2 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28\n+ as=0.7 ps=5.28 w=5 l=0.5\n"
            ".ends ring\n")
    merged = params.merge_parallel(text).splitlines()
    assert merged == [".subckt ring a vdd",
                      "X0 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5 mult=2 m=2",
                      "X1 vdd a p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.28  as=1.45 ps=10.58 w=5 l=0.5",
                      ".ends ring"]


def fake_gains(monkeypatch, tmp_path, table, kp, supply, missing=None):
    """gains with each run's ring edges made at the frequency the given k_p and supply gain set."""
    (tmp_path / "cells.spice").write_text(NETLIST)
    ctx = params.bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    monkeypatch.setattr(params, "run", lambda ctx, name, text: params.DONE)

    def edges(ctx, name):
        if name == missing:
            raise MissingFigure(f"{name}: no such raw file")
        band = int(name.split("_b")[1].split("_")[0])
        base = table[band][1]
        if name.startswith("kp"):
            frequency = base * (1 + (-1 if "_m" in name else 1) * params.KP_SWING * kp[band])
        else:
            frequency = base * (1 + (-1 if name.endswith("1750mv") else 1) * params.SUPPLY_SWING * supply)
        return np.arange(1, 200) / frequency

    monkeypatch.setattr(params, "ring_edges", edges)
    return params.gains(ctx, table)


def gains_table():
    return [[f * 0.8, f, f * 1.2] for f in 1.2e9 / (1 + 0.1 * np.arange(32))]


def test_gains_from_the_swung_runs_and_the_table(monkeypatch, tmp_path):
    table = gains_table()
    kp = {band: 0.2 + 0.002 * band for band in range(32)}
    bands, found, supply, fast = fake_gains(monkeypatch, tmp_path, table, kp, 0.18)
    # 800 MHz is nearest band 5 (800 MHz) and 400 MHz band 20 (400 MHz)
    assert bands == [5, 20] and fast == 5
    assert found == pytest.approx([kp[5], kp[20]], rel=1e-6)
    assert supply == pytest.approx(0.18, rel=1e-6)
    _, _, falling, _ = fake_gains(monkeypatch, tmp_path, table, kp, -0.14)
    assert falling == pytest.approx(-0.14, rel=1e-6)


def test_gains_without_a_run_raise(monkeypatch, tmp_path):
    with pytest.raises(MissingFigure, match="kp_b20_p300"):
        fake_gains(monkeypatch, tmp_path, gains_table(), {band: 0.2 for band in range(32)}, 0.18,
                   missing="kp_b20_p300")
