import math

import numpy as np
import pytest

from brefab import bench, pump_bench
from brefab.pump_bench import BenchError
from tests.ring_edges import pwl_points, stepped_edges

FREF = 50e6
KVCO = 200e6


def uneven_time(cycles, start=0.0, seed=3):
    """Time points as a simulator leaves them: uneven, about 5 ps apart."""
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, size=int(cycles / FREF / 5e-12) + 400)
    return start + np.concatenate([[0.0], np.cumsum(steps)])


def ripple(time, fundamental, second=0.0, offset=0.9):
    return (offset + fundamental * np.cos(2 * math.pi * FREF * time + 0.4)
            + second * np.sin(4 * math.pi * FREF * time - 1.1))


def test_known_tone_gives_its_sideband():
    time = uneven_time(12)
    wave = ripple(time, 2e-3, second=0.3e-3)
    level, harmonic, found = pump_bench.spur(KVCO, time, wave, FREF, 20e-9, 10)
    assert found[0] == pytest.approx(2e-3, rel=2e-3)
    assert found[1] == pytest.approx(0.3e-3, rel=1e-2)
    assert found[2] < 2e-6
    assert harmonic == 1
    # 200 MHz/V times 2 mV over 2 fref is 4e-3, -47.96 dBc
    assert level == pytest.approx(20 * math.log10(4e-3), abs=0.1)
    assert level == pytest.approx(-47.96, abs=0.1)


def test_a_strong_harmonic_is_the_worse_sideband():
    time = uneven_time(12)
    wave = ripple(time, 1e-3, second=3e-3)
    level, harmonic, _ = pump_bench.spur(KVCO, time, wave, FREF, 20e-9, 10)
    assert harmonic == 2
    # 200 MHz/V times 3 mV over 2 x 100 MHz is 3e-3
    assert level == pytest.approx(20 * math.log10(3e-3), abs=0.1)


def test_twice_the_gain_or_ripple_is_six_decibels_worse():
    time = uneven_time(12)
    base = pump_bench.spur(KVCO, time, ripple(time, 2e-3), FREF, 20e-9, 10)[0]
    doubled_gain = pump_bench.spur(2 * KVCO, time, ripple(time, 2e-3), FREF, 20e-9, 10)[0]
    doubled_ripple = pump_bench.spur(KVCO, time, ripple(time, 4e-3), FREF, 20e-9, 10)[0]
    assert doubled_gain - base == pytest.approx(6.02, abs=0.05)
    assert doubled_ripple - base == pytest.approx(6.02, abs=0.05)


def test_a_drift_of_vp_leaves_the_tone():
    time = uneven_time(12)
    wave = ripple(time, 2e-3) + time * 0.02 / 100e-9
    found = pump_bench.amplitudes(time, wave, FREF, 20e-9, 10)
    assert found[0] == pytest.approx(2e-3, rel=2e-3)
    assert found[1] < 2e-6


def test_amplitude_needs_whole_cycles_inside_the_wave():
    time = uneven_time(12)
    wave = ripple(time, 2e-3)
    with pytest.raises(BenchError, match="needed"):
        pump_bench.amplitudes(time, wave, FREF, 100e-9, 10)
    with pytest.raises(BenchError, match="whole number"):
        pump_bench.amplitudes(time, wave, FREF, 20e-9, 2.5)


def test_garbled_wave_raises():
    time = uneven_time(12)
    wave = ripple(time, 2e-3)
    wave[500] = np.nan
    with pytest.raises(BenchError):
        pump_bench.spur(KVCO, time, wave, FREF, 20e-9, 10)
    with pytest.raises(BenchError):
        pump_bench.spur(KVCO, time[:-1], ripple(time, 2e-3), FREF, 20e-9, 10)


def test_a_wave_still_settling_raises():
    time = uneven_time(12)
    wave = ripple(time, 2e-3) * (1 + time / 100e-9)
    with pytest.raises(BenchError, match="not settled"):
        pump_bench.spur(KVCO, time, wave, FREF, 20e-9, 10)


def test_no_ripple_or_no_gain_raises():
    time = uneven_time(12)
    with pytest.raises(BenchError):
        pump_bench.spur(KVCO, time, np.full(time.size, 0.9), FREF, 20e-9, 10)
    with pytest.raises(BenchError):
        pump_bench.sideband_dbc(0.0, 1e-3, FREF)


def test_trim_table_of_the_logic():
    trims = pump_bench.typical_trims()
    assert len(trims) == 32
    assert trims[0] == 11 and trims[6] == 10 and trims[31] == 8


TABLE = "localparam logic [127:0] TYPICAL = {\n  " + ", ".join(["4'd9"] * 32) + "\n};\n"


def test_trim_table_read_from_a_file(tmp_path):
    path = tmp_path / "gain_trim.sv"
    path.write_text(TABLE.replace("4'd9", "4'd12", 1))
    trims = pump_bench.typical_trims(path)
    assert trims[0] == 12 and trims[1:] == [9] * 31


@pytest.mark.parametrize("text", [
    TABLE.replace("4'd9, ", "", 1),
    TABLE.replace("4'd9", "4'd16", 1),
    TABLE.replace("4'd9", "4'hx", 1),
    TABLE.replace("TYPICAL", "OTHER"),
])
def test_garbled_trim_table_raises(tmp_path, text):
    path = tmp_path / "gain_trim.sv"
    path.write_text(text)
    with pytest.raises(BenchError):
        pump_bench.typical_trims(path)


def test_missing_trim_table_raises(tmp_path):
    with pytest.raises(BenchError, match="unreadable"):
        pump_bench.typical_trims(tmp_path / "none.sv")


def square(time, delay, vdd=1.8):
    phase = np.mod(time - delay, 1 / FREF) * FREF
    return np.where(phase < 0.5, vdd, 0.0)


def test_pin_offset_of_known_edges():
    time = np.arange(0, 8 / FREF, 1e-12)
    run = {"time": time, "ref": square(time, 2e-9), "fb": square(time, 2e-9 + 87e-12)}
    assert pump_bench.pin_offset(run, 1.8, 1e-9) == pytest.approx(87e-12, abs=2e-12)
    run["fb"] = square(time, 2e-9 - 87e-12)
    assert pump_bench.pin_offset(run, 1.8, 1e-9) == pytest.approx(-87e-12, abs=2e-12)
    with pytest.raises(BenchError):
        pump_bench.pin_offset(run, 1.8, 8 / FREF)


def test_missing_or_garbled_run_raises(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    with pytest.raises(BenchError):
        pump_bench.read_run(ctx, "pump_tracking")
    (tmp_path / "pump_tracking.raw").write_text("Title: pump\nPlotname: Transient Analysis\ngarbled\n")
    with pytest.raises(BenchError):
        pump_bench.read_run(ctx, "pump_tracking")


class QuietSession:
    """A session stand-in that takes every block and runs nothing."""

    def __init__(self, ctx):
        self.ctx = ctx
        self.sent = []

    def send(self, lines):
        self.sent.append(list(lines))
        return ""

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        return False


def test_a_run_that_leaves_no_record_raises(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    (tmp_path / "pump_tracking.raw").write_text("Title: left from an earlier run\n")
    session = QuietSession(ctx)
    with pytest.raises(BenchError):
        pump_bench.simulate(session, [("pump_hold_early", -1e-10, 1e-9), ("pump_tracking", 0.0, 1e-9)])
    assert not (tmp_path / "pump_tracking.raw").exists()
    assert [block[0].split()[0] for block in session.sent] == ["alter", "alter"]


CASES = {"hold_early": -40.0, "hold_late": -41.0, "tracking": -55.0}


def fake_cases(session, offsets, kvco):
    return {name: dict(dbc=CASES[name] + 20 * math.log10(kvco / KVCO), harmonic=1, ripple_v=1e-3,
                       ripple_harmonics_v=[1e-3, 1e-4, 1e-5], vp_ripple_v=1e-3, pins_s=offset + 12e-12,
                       vp_offset_v=0.0)
            for name, offset in offsets.items()}


@pytest.fixture
def fakes(monkeypatch):
    monkeypatch.setattr(pump_bench.params, "lean", lambda ctx: ctx)
    monkeypatch.setattr(pump_bench, "oscillator_gain", lambda ctx: dict(
        band=6, band_hz=784e6, kp_per_v=0.25, kvco_hz_per_v=KVCO))
    monkeypatch.setattr(pump_bench, "pump_session", lambda ctx, trim, band: QuietSession(ctx))
    monkeypatch.setattr(pump_bench, "skew", lambda session: 12e-12)
    monkeypatch.setattr(pump_bench, "pump_cases", fake_cases)
    return dict(tau_early_s=70e-12, tau_late_s=100e-12, offset_s=-4e-12)


def test_figures_take_the_worse_hold_side_and_the_wider_window(tmp_path, fakes):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    figures, notes = pump_bench.measure(ctx, fakes)
    assert figures["spur_hold_dbc"] == -40.0
    assert figures["spur_tracking_dbc"] == -55.0
    assert figures["trim"] == 10
    assert figures["hold_window_ps"] == pytest.approx(90)
    assert figures["hold_early_phase_ps"] == pytest.approx(4 - 90)
    assert figures["hold_late_phase_ps"] == pytest.approx(4 + 100)
    assert figures["tracking_phase_ps"] == pytest.approx(4)
    assert "fb-early" in notes[0]


def test_a_gain_twice_as_large_moves_both_figures(tmp_path, fakes, monkeypatch):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    monkeypatch.setattr(pump_bench, "oscillator_gain", lambda ctx: dict(
        band=6, band_hz=784e6, kp_per_v=0.5, kvco_hz_per_v=2 * KVCO))
    figures, notes = pump_bench.measure(ctx, fakes)
    assert figures["spur_hold_dbc"] == pytest.approx(-40.0 + 6.02, abs=0.01)
    assert figures["spur_tracking_dbc"] == pytest.approx(-55.0 + 6.02, abs=0.01)


def test_a_phase_off_its_target_raises(tmp_path, fakes, monkeypatch):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    monkeypatch.setattr(pump_bench, "skew", lambda session: 20e-12)
    with pytest.raises(BenchError, match="set"):
        pump_bench.measure(ctx, fakes)


def test_deck_drives_the_band_trim_and_leaves_vp_to_the_filter(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    lines = pump_bench.pump_deck(ctx, "pump", 9, 6).splitlines()
    assert "set num_threads=1" in lines
    assert {"vtrim0 trim0 0 1.8", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0", "vtrim3 trim3 0 1.8"} <= set(lines)
    assert {"vband1 band1 0 1.8", "vband2 band2 0 1.8", "vcode7 code7 0 1.8", "vcode0 code0 0 0"} <= set(lines)
    assert "vfb_src fb_src 0 pulse(0 1.8 2e-09 5e-11 5e-11 9.95e-09 2e-08)" in lines
    sources_on_vp = [line for line in lines if line[:1] in "vebgfh" and " vp " in f" {line} ".split("(")[0]]
    assert sources_on_vp == []
    control = lines[lines.index(".control"):]
    assert control.index("option trtol=0.1") < control.index("save v(vp) v(vref) v(ref) v(fb)")
    assert not [line for line in control if line.startswith(("tran", "alter"))]


def test_each_run_moves_fb_then_runs_and_writes_its_record():
    early = pump_bench.pump_run(1.8, "pump_hold_early", -100e-12, 142.1e-9)
    assert early == ["alter @vfb_src[pulse] = [ 0 1.8 1.9e-09 5e-11 5e-11 9.95e-09 2e-08 ]",
                     "tran 1e-11 1.421e-07 0 2e-10", "write pump_hold_early.raw v(vp) v(vref) v(ref) v(fb)",
                     "destroy all"]
    late = pump_bench.pump_run(1.89, "pump_tracking", 30e-12, 142.1e-9)
    assert late[0] == "alter @vfb_src[pulse] = [ 0 1.89 2.03e-09 5e-11 5e-11 9.95e-09 2e-08 ]"


def ripple_run(delay, fundamental, offset=-8e-3, cycles=7):
    time = uneven_time(cycles + 1)
    return {"time": time, "vp": 0.9 + ripple(time, fundamental, offset=offset), "vref": np.full(time.size, 0.9),
            "ref": square(time, 2e-9), "fb": square(time, 2e-9 + delay)}


def test_case_figures_of_a_known_ripple_and_phase():
    found = pump_bench.case_figures(ripple_run(-88e-12, 3e-3), 1.8, KVCO)
    assert found["ripple_v"] == pytest.approx(3e-3, rel=2e-3)
    assert found["vp_ripple_v"] == pytest.approx(3e-3, rel=2e-3)
    assert found["vp_offset_v"] == pytest.approx(-8e-3, abs=2e-5)
    assert found["pins_s"] == pytest.approx(-88e-12, abs=2e-12)
    # 200 MHz/V times 3 mV over 2 fref is 6e-3
    assert found["dbc"] == pytest.approx(20 * math.log10(6e-3), abs=0.1)
    late = pump_bench.case_figures(ripple_run(91e-12, 1.5e-3, offset=4e-3), 1.8, KVCO)
    assert late["pins_s"] == pytest.approx(91e-12, abs=2e-12)
    assert late["dbc"] == pytest.approx(found["dbc"] - 6.02, abs=0.05)


def test_case_figures_of_a_run_too_short_raise():
    with pytest.raises(BenchError):
        pump_bench.case_figures(ripple_run(-88e-12, 3e-3, cycles=5), 1.8, KVCO)


def ring(band, top=948e6, slope=0.0714):
    return top / (1 + slope * band)


def search(ring_of_band, target=800e6, first=(0, 8)):
    found = {band: ring_of_band(band) for band in first}
    runs = len(found)
    for _ in range(32):
        wanted = pump_bench.search_next(found, target)
        if not wanted:
            break
        assert not set(wanted) & set(found)
        found.update({band: ring_of_band(band) for band in wanted})
        runs += len(wanted)
    pair = {band: found[band] for band in pump_bench.search_pair(found, target) if band in found}
    return pump_bench.nearest(pair, target), runs


def test_search_finds_the_band_nearest_800_mhz_in_few_runs():
    # 948/(1 + 0.0714 b): band 3 is 780.8 MHz, band 2 829.5 MHz
    assert search(ring) == (3, 4)
    assert search(lambda band: ring(band, top=1068e6, slope=0.059)) == (6, 4)
    assert search(lambda band: ring(band, top=836e6, slope=0.085)) == (1, 3)


def test_search_matches_a_sweep_of_every_band():
    for top in np.linspace(700e6, 1400e6, 29):
        for slope in (0.04, 0.07, 0.1):
            table = {band: ring(band, top, slope) for band in range(32)}
            expected = min(range(32), key=lambda band: (abs(table[band] - 800e6), band))
            band, runs = search(table.get)
            assert band == expected
            assert runs <= 8


def test_search_stops_at_either_end_of_the_bank():
    assert search(lambda band: ring(band, top=700e6)) == (0, 2)
    assert search(lambda band: ring(band, top=3e9, slope=0.02))[0] == 31


def test_search_picks_the_nearer_side_and_the_lower_band_on_a_tie():
    assert pump_bench.nearest({3: 790e6, 2: 830e6}, 800e6) == 3
    assert pump_bench.nearest({2: 830e6, 3: 790e6}, 800e6) == 3
    assert pump_bench.nearest({3: 770e6, 2: 820e6}, 800e6) == 2
    assert pump_bench.nearest({3: 790e6, 2: 810e6}, 800e6) == 2
    with pytest.raises(BenchError):
        pump_bench.nearest({}, 800e6)


def test_search_of_a_ring_whose_frequency_rises_with_band_raises():
    with pytest.raises(BenchError, match="rises"):
        pump_bench.search_next({0: 700e6, 8: 900e6}, 800e6)
    with pytest.raises(BenchError):
        pump_bench.search_next({4: 900e6}, 800e6)


class FakeRing(QuietSession):
    """Oscillator session stand-in: each run's edges at the frequency of tables["ring"](band), k_p 0.25 /V,
    runs shorter than 11 ns off by tables["settle"]."""

    made = []

    def __init__(self, ctx, name, text, tables):
        super().__init__(ctx)
        self.tables = tables
        FakeRing.made.append(name)

    def send(self, lines):
        current = {}
        for line in lines:
            words = line.split()
            if line.startswith("alter @vband"):
                current[int(words[1][6])] = int(float(words[-2]))
            if line.startswith("alter @vdvp[pwl]"):
                current["vdvp"] = pwl_points(line)
            if line.startswith("tran"):
                current["stop"] = float(words[2])
            if line.startswith("write"):
                band = sum(current[index] << index for index in range(5))
                self.tables["plans"][words[1][:-4]] = (band, current["vdvp"], current["stop"])
                FakeRing.made.append(words[1][:-4])
        return ""


def fake_ring(monkeypatch, tables):
    FakeRing.made = []
    monkeypatch.setattr(pump_bench, "Session", lambda ctx, name, text: FakeRing(ctx, name, text, tables))

    def edges(ctx, name):
        band, vdvp, stop = tables["plans"][name]
        return stepped_edges(tables["ring"](band) * (tables["settle"] if stop < 11e-9 else 1.0), 0.25, vdvp, stop)

    monkeypatch.setattr(pump_bench.params, "ring_edges", edges)
    return FakeRing.made


@pytest.mark.parametrize("settle, second", [(1.0, ["search_b2", "search_b3"]), (1.03, ["search_b3", "search_b4"])])
def test_oscillator_gain_runs_the_search_then_k_p_in_one_band(tmp_path, monkeypatch, settle, second):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    made = fake_ring(monkeypatch, {"plans": {}, "ring": ring, "settle": settle})
    gain = pump_bench.oscillator_gain(ctx)
    # one session; short runs 3% fast put band 3 above 800 MHz and bracket it with band 4
    assert made == ["ring", "search_b0", "search_b8", *second, "kp_b3"]
    assert gain["band"] == 3
    assert gain["band_hz"] == pytest.approx(ring(3), rel=1e-3)
    assert gain["kp_per_v"] == pytest.approx(0.25, rel=1e-3)
    assert gain["kvco_hz_per_v"] == pytest.approx(0.25 * 800e6, rel=1e-3)


def test_a_settled_frequency_across_the_midpoint_runs_the_neighbour(tmp_path, monkeypatch):
    # short runs give band 2 and 3 at 860 and 790 MHz; settled, 5% slower, they are 817 and 750.5 MHz
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    made = fake_ring(monkeypatch, {"plans": {}, "ring": lambda band: 0.95 * ring(band, 1045.2e6, 0.1077),
                                   "settle": 1 / 0.95})
    gain = pump_bench.oscillator_gain(ctx)
    assert made[-2:] == ["kp_b3", "kp_b2"]
    assert made.count("ring") == 1
    assert gain["band"] == 2
    assert gain["band_hz"] == pytest.approx(817e6, rel=1e-3)


# the detector's samplers

FLIPS = {"bb_late": 36.3e-12, "win_early": -40.7e-12, "win_late": 171.1e-12}


def step_state(name, delay, flips=FLIPS):
    """State of a sampler whose state below its flip is params.SAMPLERS[name]."""
    below = pump_bench.params.SAMPLERS[name]
    return below if delay < flips[name] else 1 - below


def test_searches_in_step_find_each_flip_and_share_equal_delays():
    calls = []

    def probe(delay, names):
        calls.append((delay, tuple(names)))
        return {name: step_state(name, delay) for name in names}

    flips, records = pump_bench.search_in_step(probe, -256e-12, 256e-12, 10)
    for name, flip in FLIPS.items():
        assert flips[name] == pytest.approx(flip, abs=0.26e-12)
    # 0 for all three, 128 ps for bb_late and win_late; every other delay once
    assert calls[0] == (0.0, ("bb_late", "win_early", "win_late"))
    assert calls[1] == (128e-12, ("bb_late", "win_late"))
    assert len(calls) == 27
    assert sum(len(names) for _, names in calls) == 30
    assert len({delay for delay, _ in calls}) == 27
    for name in FLIPS:
        assert len(records[name]) == 10


def test_searches_in_step_give_what_each_search_alone_gives():
    # decisions that are not one step: bb_late decides 1 between 30 and 34 ps as well
    def state(name, delay):
        if name == "bb_late" and 30e-12 <= delay <= 34e-12:
            return 1
        return step_state(name, delay)

    flips, _ = pump_bench.search_in_step(
        lambda delay, names: {name: state(name, delay) for name in names}, -256e-12, 256e-12, 10)
    for name, low_state in pump_bench.params.SAMPLERS.items():
        alone = pump_bench.params.bisect(lambda delay: state(name, delay), -256e-12, 256e-12, 10, low_state)
        assert flips[name] == pytest.approx(sum(alone) / 2, abs=1e-18)
    assert flips["bb_late"] == pytest.approx(30e-12, abs=0.26e-12)


def test_a_probe_with_a_garbled_or_missing_state_raises():
    with pytest.raises(pump_bench.params.MissingFigure):
        pump_bench.search_in_step(lambda delay, names: {name: 2 for name in names}, -256e-12, 256e-12, 10)
    with pytest.raises(BenchError):
        pump_bench.search_in_step(lambda delay, names: {}, -256e-12, 256e-12, 10)
    # a flip outside the range
    with pytest.raises(pump_bench.params.MissingFigure):
        pump_bench.search_in_step(lambda delay, names: {name: step_state(name, delay, {
            "bb_late": 300e-12, "win_early": 0.0, "win_late": 100e-12}) for name in names}, -256e-12, 256e-12, 10)


class ValueSession(QuietSession):
    """Answers every request for values with the given words."""

    def __init__(self, ctx, words):
        super().__init__(ctx)
        self.words = words

    def values(self, names):
        self.sent.append(["values", *names])
        return dict(zip(names, self.words))


def test_sampler_probe_moves_fb_as_the_old_search_did_and_reads_each_state(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    session = ValueSession(ctx, [1.0, 0.0])
    states = pump_bench.sampler_probe(session, 33.5e-12, ["bb_late", "win_late"])
    assert states == {"bb_late": 1, "win_late": 0}
    lines = session.sent[0]
    assert lines[0] == "alter @vfb_src[pwl] = [ 0 0 3.335E-10 0 3.835E-10 1.8 ]"
    assert lines[1] == "tran 1p 1.35e-09 0 4e-12"
    assert lines[2:] == ["let state_bb_late = v(bb_late)[length(time)-1] gt 0.9",
                         "let state_win_late = v(win_late)[length(time)-1] gt 0.9"]
    assert session.sent[1] == ["values", "state_bb_late", "state_win_late"]
    pump_bench.sampler_probe(session, -128e-12, ["bb_late"], "pins")
    assert session.sent[3][0] == "alter @vfb_src[pwl] = [ 0 0 1.72E-10 0 2.22E-10 1.8 ]"
    assert session.sent[3][2] == "write pins.raw v(ref) v(fb)"


def test_sampler_probe_with_a_state_not_0_or_1_raises(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    with pytest.raises(BenchError):
        pump_bench.sampler_probe(ValueSession(ctx, [0.5]), 0.0, ["bb_late"])


# the session in ngspice

DIVIDER = """\
session stand-in
vtop top 0 1
rtop top middle 1k
rbottom middle 0 3k
.control
set num_threads=1
echo {done}
.endc
.end
"""


def test_session_runs_blocks_in_one_ngspice(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    with pump_bench.Session(ctx, "divider", DIVIDER.format(done=pump_bench.params.DONE)) as session:
        session.send(["op", "let lower = v(middle)", "let upper = v(top) - v(middle)"])
        assert session.values(["lower", "upper"]) == pytest.approx({"lower": 0.75, "upper": 0.25})
        session.send(["alter rtop 3k", "op", "let lower = v(middle)"])
        assert session.values(["lower"])["lower"] == pytest.approx(0.5)
    assert session.process.returncode == 0
    assert "divider" in (tmp_path / "divider.log").read_text()


def test_session_with_a_fatal_line_or_an_ended_ngspice_raises(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    with pytest.raises(BenchError, match="invalid"):
        with pump_bench.Session(ctx, "divider", DIVIDER.format(done=pump_bench.params.DONE)) as session:
            session.send(["op", "let lower = v(nowhere)"])
    assert session.process.poll() is not None
    with pytest.raises(BenchError, match="ended"):
        with pump_bench.Session(ctx, "divider", DIVIDER.format(done=pump_bench.params.DONE)) as session:
            session.send(["quit"])
    with pytest.raises(BenchError):
        with pump_bench.Session(ctx, "divider", DIVIDER.format(done=pump_bench.params.DONE)) as session:
            session.values(["nowhere"])


def test_session_of_a_broken_deck_raises(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    with pytest.raises(BenchError):
        pump_bench.Session(ctx, "divider", DIVIDER.format(done="not_done"))
    broken = DIVIDER.format(done=pump_bench.params.DONE).replace("rbottom middle 0 3k", "xbottom middle 0 nosuchcell")
    with pytest.raises(BenchError):
        pump_bench.Session(ctx, "divider", broken)


class FakeSamplers(QuietSession):
    """Sampler session stand-in: each sampler's state at the delay of the last alter, flips as in FLIPS."""

    def send(self, lines):
        self.sent.append(list(lines))
        for line in lines:
            if line.startswith("alter @vfb_src[pwl]"):
                self.delay = float(line.split()[6]) - pump_bench.params.SAMPLER_EDGE
        return ""

    def values(self, names):
        return {name: step_state(name[len("state_"):], self.delay) for name in names}


def pins_plot(skew):
    time = np.linspace(0, 1.35e-9, 1351)
    edge = pump_bench.params.SAMPLER_EDGE + 50e-12
    return {"time": time, "v(ref)": np.where(time < edge, 0.0, 1.8), "v(fb)": np.where(time < edge + skew, 0.0, 1.8)}


def test_samplers_give_the_window_and_center_from_the_flips_and_the_pins(tmp_path, monkeypatch):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    sessions = []
    monkeypatch.setattr(pump_bench, "Session",
                        lambda ctx, name, text: sessions.append(FakeSamplers(ctx)) or sessions[-1])
    monkeypatch.setattr(pump_bench.raw, "read_last", lambda path: pins_plot(10e-12))
    window = pump_bench.samplers(ctx)
    # center at bb_late's flip plus the 10 ps the fb path adds at the pins
    assert window["offset_s"] == pytest.approx(-(36.3e-12 + 10e-12), abs=0.3e-12)
    assert window["tau_early_s"] == pytest.approx(36.3e-12 + 40.7e-12, abs=0.5e-12)
    assert window["tau_late_s"] == pytest.approx(171.1e-12 - 36.3e-12, abs=0.5e-12)
    runs = [block for block in sessions[0].sent if block[0].startswith("alter")]
    assert len(runs) == 27
    assert [line for block in runs for line in block if line.startswith("write")] == [
        "write sampler_pins.raw v(ref) v(fb)"]


def test_samplers_without_edges_at_the_pins_raise(tmp_path, monkeypatch):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    monkeypatch.setattr(pump_bench, "Session", lambda ctx, name, text: FakeSamplers(ctx))
    monkeypatch.setattr(pump_bench.raw, "read_last", lambda path: pins_plot(2e-9))
    with pytest.raises(BenchError, match="edges"):
        pump_bench.samplers(ctx)
    monkeypatch.undo()
    monkeypatch.setattr(pump_bench, "Session", lambda ctx, name, text: FakeSamplers(ctx))
    with pytest.raises(BenchError, match="pins"):
        pump_bench.samplers(ctx)
