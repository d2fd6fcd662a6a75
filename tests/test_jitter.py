import math

import numpy as np
import pytest

from brefab import bench, jitter, raw
from brefab.jitter import JitterError

PERIOD = 1e-9
LEVEL = 0.9
CHARGE = 1e-15


def kicked_sine(sensitivity, kicks, stop, steps=400):
    """A sine at 1 GHz, kick-free and with each kick advancing its phase by sensitivity(phase) CHARGE."""
    time = np.arange(0, stop, PERIOD / steps)
    phase = 2 * np.pi * time / PERIOD
    shifted = phase.copy()
    for kick in kicks:
        at = 2 * np.pi * kick / PERIOD + (shifted - phase)[np.searchsorted(time, kick)]
        shifted[time > kick] += sensitivity(at % (2 * np.pi)) * CHARGE
    return (time, LEVEL + LEVEL * np.sin(phase)), (time, LEVEL + LEVEL * np.sin(shifted))


def sine_sensitivity(phase):
    return 5e12 * np.sin(phase) + 1e12


# impulse sensitivity

def test_kicks_give_back_a_sine_sensitivity():
    kicks = jitter.kick_times(0.0, PERIOD, start=5e-9, count=32, spacing=3)
    free, kicked = kicked_sine(sine_sensitivity, kicks, kicks[-1] + 4 * PERIOD)
    found = jitter.kick_response(free, kicked, kicks, CHARGE, LEVEL)
    assert found.phase.size == 32
    assert found.period == pytest.approx(PERIOD, rel=1e-6)
    assert found.rms() == pytest.approx(math.sqrt(5e12 ** 2 / 2 + 1e12 ** 2), rel=0.03)
    assert found.mean() == pytest.approx(1e12, rel=0.05)
    assert found.at(np.array([np.pi / 2]))[0] == pytest.approx(6e12, rel=0.03)


def test_a_kick_that_delays_reads_negative():
    kicks = jitter.kick_times(0.0, PERIOD, start=5e-9, count=16, spacing=3)
    free, kicked = kicked_sine(lambda phase: -2e12 + 0 * phase, kicks, kicks[-1] + 4 * PERIOD)
    found = jitter.kick_response(free, kicked, kicks, CHARGE, LEVEL)
    assert np.allclose(found.value, -2e12, rtol=0.02)


def test_kicks_step_across_one_period():
    kicks = np.array(jitter.kick_times(0.2e-9, PERIOD, start=3e-9, count=8, spacing=3))
    assert kicks[0] >= 3e-9
    phases = ((kicks - 0.2e-9) / PERIOD) % 1
    assert np.allclose(np.sort(phases), (np.arange(8) + 0.5) / 8)
    assert np.allclose(np.diff(kicks), (3 + 1 / 8) * PERIOD)


def test_kick_runs_with_the_default_schedule_read_every_kick():
    kicks = jitter.kick_times(0.0, PERIOD, start=5e-9)
    assert len(kicks) == jitter.KICKS
    assert np.allclose(np.diff(kicks), (jitter.KICK_SPACING + 1 / jitter.KICKS) * PERIOD)
    stop = jitter.kick_stop(kicks, PERIOD)
    assert stop == pytest.approx(kicks[-1] + (jitter.KICK_SETTLE + 2) * PERIOD)
    assert jitter.kick_stop([3e-9, 5e-9, 1e-9], PERIOD, settle=1.0) == pytest.approx(8e-9)
    free, kicked = kicked_sine(sine_sensitivity, kicks, stop)
    found = jitter.kick_response(free, kicked, kicks, CHARGE, LEVEL)
    assert found.rms() == pytest.approx(math.sqrt(5e12 ** 2 / 2 + 1e12 ** 2), rel=0.03)
    assert found.mean() == pytest.approx(1e12, rel=0.05)
    # runs that end one settle short of that leave the last kick's window without two crossings
    free, kicked = kicked_sine(sine_sensitivity, kicks, stop - jitter.KICK_SETTLE * PERIOD)
    with pytest.raises(JitterError, match="reach"):
        jitter.kick_response(free, kicked, kicks, CHARGE, LEVEL)


def test_garbled_kick_runs_raise():
    kicks = jitter.kick_times(0.0, PERIOD, start=5e-9, count=16, spacing=3)
    free, kicked = kicked_sine(sine_sensitivity, kicks, kicks[-1] + 4 * PERIOD)
    broken = (kicked[0], kicked[1].copy())
    broken[1][100] = np.nan
    with pytest.raises(JitterError):
        jitter.kick_response(free, broken, kicks, CHARGE, LEVEL)
    with pytest.raises(JitterError, match="kicks"):
        jitter.kick_response(free, kicked, kicks[:4], CHARGE, LEVEL)
    with pytest.raises(JitterError, match="reach"):
        jitter.kick_response(free, kicked, [kick + 10e-9 for kick in kicks], CHARGE, LEVEL)
    # a run of another oscillator strays from the kick-free one
    time, wave = free
    with pytest.raises(JitterError):
        jitter.kick_response(free, (time, LEVEL + LEVEL * np.sin(2 * np.pi * time / (1.05 * PERIOD))), kicks,
                             CHARGE, LEVEL)


# integration

def test_flat_phase_noise_integrates_to_its_analytic_jitter():
    level = 2 * 10 ** (-110 / 10)
    carrier = 800e6
    found = jitter.integrated_jitter(jitter.OFFSETS, np.full(jitter.OFFSETS.size, level), carrier)
    expected = math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * carrier)
    assert found == pytest.approx(expected, rel=0.01)


def test_falling_phase_noise_integrates_to_its_analytic_jitter():
    # S_phi = a/f^2, so the phase power is a (1/f1 - 1/f2)
    scale = 1e2
    carrier = 800e6
    found = jitter.integrated_jitter(jitter.OFFSETS, scale / jitter.OFFSETS ** 2, carrier)
    expected = math.sqrt(scale * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * carrier)
    assert found == pytest.approx(expected, rel=0.01)
    assert jitter.dbc(np.array([2e-10]))[0] == pytest.approx(-100)


def test_bad_spectra_raise():
    flat = np.full(jitter.OFFSETS.size, 1e-12)
    with pytest.raises(JitterError, match="cover"):
        jitter.integrated_jitter(jitter.OFFSETS[10:], flat[10:], 800e6)
    with pytest.raises(JitterError, match="nan"):
        jitter.integrated_jitter(jitter.OFFSETS, np.where(jitter.OFFSETS > 1e6, np.nan, flat), 800e6)
    with pytest.raises(JitterError, match="negative"):
        jitter.integrated_jitter(jitter.OFFSETS, -flat, 800e6)
    with pytest.raises(JitterError, match="shapes"):
        jitter.integrated_jitter(jitter.OFFSETS, flat[:-1], 800e6)


# noise of a stage

def test_white_stage_noise_follows_the_mean_squared_sensitivity():
    frequency = np.geomspace(1e3, 1e10, 71)
    points = 12
    sensitivity = 4e12 * np.cos(2 * np.pi * np.arange(points) / points)
    white = np.full((1, points, frequency.size), 1e-23)
    found = jitter.stage_phase_noise(sensitivity, white, np.zeros_like(white), frequency, 800e6,
                                     offsets=np.array([1e6]))
    assert found[0] == pytest.approx(0.5 * 4e12 ** 2 * 1e-23 / (2 * np.pi * 1e6) ** 2, rel=1e-6)


def test_flicker_of_one_device_takes_the_mean_sensitivity():
    frequency = np.geomspace(1e3, 1e10, 71)
    points = 12
    flicker = np.broadcast_to(1e-17 / frequency, (1, points, frequency.size)).copy()
    zero = np.zeros_like(flicker)
    odd = 4e12 * np.cos(2 * np.pi * np.arange(points) / points)
    assert jitter.stage_phase_noise(odd, zero, flicker, frequency, 800e6, np.array([1e5]))[0] \
        == pytest.approx(0, abs=1e-30)
    found = jitter.stage_phase_noise(odd + 1e12, zero, flicker, frequency, 800e6, np.array([1e5]))
    assert found[0] == pytest.approx(1e12 ** 2 * 1e-22 / (2 * np.pi * 1e5) ** 2, rel=1e-3)

    # two devices, each on for half the cycle under a sensitivity of opposite sign, add as powers
    half = np.arange(points) < points // 2
    pair = np.stack([flicker[0] * half[:, None], flicker[0] * ~half[:, None]])
    sign = np.where(half, 1e12, -1e12)
    found = jitter.stage_phase_noise(sign, np.zeros_like(pair), pair, frequency, 800e6, np.array([1e5]))
    assert found[0] == pytest.approx(2 * (0.5 * 1e12) ** 2 * 1e-22 / (2 * np.pi * 1e5) ** 2, rel=1e-3)


def noise_plot(first=3e-12, second=4e-12, total=None, flicker=1e-12):
    frequency = np.array([1e3, 1e6])
    data = {
        "frequency": frequency,
        "inoise_spectrum": np.ones(2),
        "onoise.m.xring.xmni3.msky130_fd_pr__nfet_01v8": np.full(2, first),
        "onoise.m.xring.xmni3.msky130_fd_pr__nfet_01v8.1overf": np.full(2, flicker),
        "onoise.m.xring.xmni3.msky130_fd_pr__nfet_01v8.id": np.full(2, math.sqrt(first ** 2 - flicker ** 2)),
        "onoise_r.xbias.xrvt.x0.rbody": np.full(2, second),
        "onoise_r.xbias.xrvt.x0.rbody_thermal": np.full(2, second),
        "onoise_spectrum": np.full(2, math.hypot(first, second) if total is None else total),
    }
    return raw.Plot("noise", "Noise Spectral Density Curves", ("real",), list(data), ["x"] * len(data), 2, data)


def test_device_spectra_of_a_noise_plot():
    spectra = jitter.device_spectra(noise_plot())
    assert sorted(spectra) == ["onoise.m.xring.xmni3.msky130_fd_pr__nfet_01v8", "onoise_r.xbias.xrvt.x0.rbody"]
    total, flicker = spectra["onoise.m.xring.xmni3.msky130_fd_pr__nfet_01v8"]
    assert np.allclose(total, 9e-24) and np.allclose(flicker, 1e-24)
    assert np.allclose(spectra["onoise_r.xbias.xrvt.x0.rbody"][1], 0)
    assert jitter.device_path("onoise.m.xring.xmni3.msky130_fd_pr__nfet_01v8") == "xring.xmni3.msky130_fd_pr__nfet_01v8"
    assert jitter.device_path("onoise_r.xbias.xrvt.x0.rbody").startswith(jitter.PUMP_DEVICES)


def test_noise_plots_that_do_not_add_up_raise():
    with pytest.raises(JitterError, match="add up"):
        jitter.device_spectra(noise_plot(total=1e-11))
    with pytest.raises(JitterError, match="nan"):
        jitter.device_spectra(noise_plot(first=math.nan))
    plot = noise_plot()
    del plot.data["onoise_spectrum"]
    with pytest.raises(JitterError, match="not a noise spectrum"):
        jitter.device_spectra(plot)


# inputs

def test_a_ring_without_its_stage_nets_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring ictl band0 band1 band2 band3 band4 en osc vdd vss\n"
                       "xa s1 s5 vdd vdd p\nxb s2 s1 nbias vss n\n.ends ring\n")
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", netlist, "tt", 1.8)
    with pytest.raises(JitterError, match="s3, s4"):
        jitter._check_ring_nets(ctx)
    netlist.write_text(".subckt bias en ngm vdd vss\n.ends bias\n")
    with pytest.raises(JitterError, match="no ring"):
        jitter._check_ring_nets(ctx)


def test_garbled_parameters_raise():
    with pytest.raises(JitterError, match="dict"):
        jitter._parameters([1, 2])
    with pytest.raises(JitterError, match="parameters"):
        jitter._parameters({"corner": "tt"})


# through the loop

CENTRES = [1.2e9 * (330e6 / 1.2e9) ** (band / 31) for band in range(32)]
TYPICAL = {
    "corner": "tt", "vdd": 1.8, "fref": 50e6, "vref": 0.9, "ring_codes": [0, 128, 255],
    "ring_hz": [[0.91 * centre, centre, 1.09 * centre] for centre in CENTRES],
    "kp_bands": [10, 26], "kp_per_v": [0.25, 0.25], "supply_per_v": 0.3,
    "icp_up_a": [(48 + 4 * trim) * 1e-6 for trim in range(16)],
    "icp_dn_a": [(48 + 4 * trim) * 1e-6 for trim in range(16)],
    "t_reset_s": 0.5e-9, "r_ohm": 17e3, "c2_f": 0.65e-12, "tau_early_s": 70e-12, "tau_late_s": 70e-12,
    "offset_s": 1e-12, "t_div_s": 2.5e-9,
}
SWEEP = np.geomspace(1e3, 1e10, 71)


def quiet_ring(free_running=None, sources=None):
    silent = {"onoise.m.xring.xmndiode.msky130_fd_pr__nfet_01v8": (np.full(SWEEP.size, 1e-60),) * 2}
    sources = {"ictl": silent, "mirror": silent, "vp": silent, **(sources or {})}
    sensitivity = jitter.Sensitivity(np.linspace(0, 6, 8), np.ones(8), 1.25e-9, 100e-15)
    free = np.zeros(jitter.OFFSETS.size) if free_running is None else free_running
    return jitter.Ring(band=6, code=128, sensitivity=sensitivity, free_running=free, gain_control=6e12,
                       gain_mirror=3e12, sources=sources, source_frequency=SWEEP)


def test_budget_sources_integrate_to_their_budget():
    notes = []
    result = jitter.combine(jitter._parameters(TYPICAL), 8, quiet_ring(), notes)
    figures = result.figures
    assert figures["jitter_detector_ps"] == pytest.approx(1.5, rel=1e-6)
    assert figures["jitter_reference_ps"] == pytest.approx(1.5, rel=1e-6)
    assert 0.1 < figures["jitter_crystal_ps"] < 1.5
    assert figures["jitter_ring_devices_ps"] < 1e-6
    assert figures["jitter_hold_ps"] == pytest.approx(math.sqrt(2 * 1.5 ** 2), rel=1e-3)
    assert any("budget" in note for note in notes)


def test_ring_noise_is_high_passed_by_the_loop():
    params = jitter._parameters(TYPICAL)
    free = 1e2 / jitter.OFFSETS ** 2
    figures = jitter.combine(params, 8, quiet_ring(free_running=free), []).figures
    loop = jitter.model.linear_loop(params, 16, 8, "hold")
    shaped = free * np.abs(loop.error(jitter.OFFSETS)) ** 2
    expected = jitter.integrated_jitter(jitter.OFFSETS, shaped, 800e6) * 1e12
    assert figures["jitter_ring_devices_ps"] == pytest.approx(expected, rel=1e-6)
    assert expected < 0.5 * jitter.integrated_jitter(jitter.OFFSETS, free, 800e6) * 1e12
    assert figures["ring_supply_jitter_share_pct"] < 1e-6


def test_control_current_noise_becomes_frequency_noise():
    flat = np.full(SWEEP.size, 1e-22)
    ring = quiet_ring(sources={"ictl": {
        "onoise.m.xidac.xmfloor.msky130_fd_pr__nfet_01v8": (flat, np.zeros(SWEEP.size)),
        "onoise_r.xlpf.xr.x0.rbody": (4 * flat, np.zeros(SWEEP.size)),
    }})
    groups, devices = jitter.source_noise(ring)
    expected = 6e12 ** 2 * 1e-22 / jitter.OFFSETS ** 2
    assert np.allclose(groups["ring_sources"], expected + 3e12 ** 2 * 1e-60 / jitter.OFFSETS ** 2, rtol=1e-6)
    assert np.allclose(groups["pump"], 4 * expected, rtol=1e-6)
    assert sorted(devices) == ["xidac.xmfloor.msky130_fd_pr__nfet_01v8", "xring.xmndiode.msky130_fd_pr__nfet_01v8"]
    result = jitter.combine(jitter._parameters(TYPICAL), 8, ring, [])
    assert np.array_equal(result.spectra[jitter.FREE_RUNNING["ring_sources"]], groups["ring_sources"])
    assert np.array_equal(result.spectra[jitter.FREE_RUNNING["ring_devices"]], ring.free_running)
    figures = result.figures
    assert figures["ring_supply_jitter_share_pct"] > 5
    assert figures["jitter_ring_sources_idac_ps"] == pytest.approx(figures["jitter_ring_sources_ps"], rel=1e-6)


def test_pump_noise_takes_its_duty():
    flicker = 1e-17 / SWEEP
    thermal = np.full(SWEEP.size, 1e-22)
    ring = quiet_ring(sources={"vp": {"onoise.m.xcp_on.xmn_copy.msky130_fd_pr__nfet_01v8": (flicker + thermal,
                                                                                             flicker)}})
    duty = 0.5e-9 * 50e6
    found = jitter.pump_current(ring, jitter._parameters(TYPICAL))
    expected = duty ** 2 * 1e-17 / jitter.OFFSETS + duty * 1e-22
    assert np.allclose(found, expected, rtol=1e-3)
