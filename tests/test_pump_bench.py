import math

import numpy as np
import pytest

from brefab import bench, pump_bench
from brefab.pump_bench import BenchError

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
    assert trims[0] == 11 and trims[6] == 9 and trims[31] == 8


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


def test_a_run_that_leaves_no_record_raises(tmp_path, monkeypatch):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    (tmp_path / "pump_tracking.raw").write_text("Title: left from an earlier run\n")
    monkeypatch.setattr(pump_bench.params, "run", lambda ctx, name, text: "")
    with pytest.raises(BenchError):
        pump_bench.simulate(ctx, "pump_tracking", "deck")
    assert not (tmp_path / "pump_tracking.raw").exists()


CASES = {"hold_early": -40.0, "hold_late": -41.0, "tracking": -55.0}


def fake_case(ctx, name, offset, trim, band, kvco):
    return dict(dbc=CASES[name] + 20 * math.log10(kvco / KVCO), harmonic=1, ripple_v=1e-3,
                ripple_harmonics_v=[1e-3, 1e-4, 1e-5], vp_ripple_v=1e-3, pins_s=offset + 12e-12, vp_offset_v=0.0)


@pytest.fixture
def fakes(monkeypatch):
    monkeypatch.setattr(pump_bench, "oscillator_gain", lambda ctx: dict(
        band=6, band_hz=784e6, kp_per_v=0.25, kvco_hz_per_v=KVCO))
    monkeypatch.setattr(pump_bench, "skew", lambda ctx, trim, band: 12e-12)
    monkeypatch.setattr(pump_bench, "pump_case", fake_case)
    return dict(tau_early_s=70e-12, tau_late_s=100e-12, offset_s=-4e-12)


def test_figures_take_the_worse_hold_side_and_the_wider_window(tmp_path, fakes):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    figures, notes = pump_bench.measure(ctx, fakes)
    assert figures["spur_hold_dbc"] == -40.0
    assert figures["spur_tracking_dbc"] == -55.0
    assert figures["trim"] == 9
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
    monkeypatch.setattr(pump_bench, "skew", lambda ctx, trim, band: 20e-12)
    with pytest.raises(BenchError, match="set"):
        pump_bench.measure(ctx, fakes)


def test_deck_drives_the_band_trim_and_leaves_vp_to_the_filter(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    text = pump_bench.pump_deck(ctx, "pump", -100e-12, 9, 6, 16, "pump_hold_early")
    lines = text.splitlines()
    assert "set num_threads=1" in lines
    assert {"vtrim0 trim0 0 1.8", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0", "vtrim3 trim3 0 1.8"} <= set(lines)
    assert {"vband1 band1 0 1.8", "vband2 band2 0 1.8", "vcode7 code7 0 1.8", "vcode0 code0 0 0"} <= set(lines)
    assert "vfb_src fb_src 0 pulse(0 1.8 1.9e-09 5e-11 5e-11 9.95e-09 2e-08)" in lines
    sources_on_vp = [line for line in lines if line[:1] in "vebgfh" and " vp " in f" {line} ".split("(")[0]]
    assert sources_on_vp == []
    assert any(line.startswith("tran 1e-11 3.221e-07") for line in lines)
