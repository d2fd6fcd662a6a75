import numpy as np
import pytest

from brefab import measure
from brefab.measure import MeasureError
from cases import signals

TIGHT = 1e-9


def close(value, expected, tolerance=TIGHT):
    # a tolerance that can't tell the answer from twice or half of it is useless
    assert not np.isclose(2 * expected, expected, rtol=tolerance, atol=0)
    return value == pytest.approx(expected, rel=tolerance, abs=0)


# crossings and edges

def test_crossing_interpolates_linearly():
    times = [0.0, 1.0, 2.0, 3.0]
    volts = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(times, volts, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(times, volts, 0.25, rising=False) == pytest.approx([1.75])
    assert measure.crossings(times, volts, 0.25, rising=None) == pytest.approx([0.25, 1.75, 2.25])


def test_sample_on_the_level_counts_once():
    times = [0.0, 1.0, 2.0, 3.0]
    volts = [0.0, 0.5, 1.0, 0.5]
    assert measure.crossings(times, volts, 0.5) == pytest.approx([1.0])
    assert measure.crossings(times, volts, 0.5, rising=False) == pytest.approx([3.0])


@pytest.mark.parametrize("uniform", [True, False])
def test_clock_edges_and_frequency(uniform):
    times, volts, rises = signals.clock(800e6, 40, uniform=uniform)
    found = measure.edges(times, volts, 0.9)
    assert found.size == rises.size
    assert np.max(np.abs(found - rises)) < 1e-18
    assert close(measure.period(times, volts, 0.9), 1.25e-9)
    assert close(measure.frequency(times, volts), 800e6)
    assert close(measure.frequency(times, volts, start=10e-9), 800e6)
    assert close(measure.duty_cycle(times, volts, 0.9), 0.5)


def test_falling_edges_are_half_a_period_later():
    times, volts, rises = signals.clock(400e6, 20, uniform=False)
    falls = measure.edges(times, volts, 0.9, rising=False)
    assert np.max(np.abs(falls - rises - 1.25e-9)) < 1e-18


def test_hysteresis_ignores_ringing():
    times = np.linspace(0.0, 10.0, 11)
    volts = np.array([0.0, 1.0, 0.45, 0.55, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.edges(times, volts, 0.5).size == 3
    assert measure.edges(times, volts, 0.5, hysteresis=0.2) == pytest.approx([0.5, 6.5])


def test_too_few_edges_fail():
    times, volts, _ = signals.clock(100e6, 3)
    with pytest.raises(MeasureError):
        measure.period(times, volts)
    assert close(measure.period(times, volts, minimum=3), 10e-9)
    with pytest.raises(MeasureError):
        measure.frequency(times, np.zeros_like(times), 0.9)


@pytest.mark.parametrize("times, volts", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    (["a", "b"], [0.0, 1.0]),
])
def test_garbled_waveforms_fail(times, volts):
    with pytest.raises((MeasureError, ValueError)):
        measure.crossings(times, volts, 0.5)


# phase error

def test_phase_step_keeps_its_sign():
    ref, fb = signals.phase_step(20e-9, 30, 10, 100e-12)
    error = measure.phase_error(ref, fb)
    assert np.all(error[:10] == 0)
    assert np.allclose(error[10:], 100e-12, rtol=1e-6, atol=0)
    assert not np.allclose(error[10:], 50e-12, rtol=1e-6, atol=0)
    assert not np.allclose(error[10:], 200e-12, rtol=1e-6, atol=0)


def test_swapped_ref_and_fb_give_the_opposite_sign():
    ref, fb = signals.phase_step(20e-9, 30, 10, 100e-12)
    error = measure.phase_error(fb, ref)
    assert np.allclose(error[10:], -100e-12, rtol=1e-6, atol=0)


def test_phase_step_through_waveforms():
    period = 1.25e-9
    ref_rises, fb_rises = signals.phase_step(period, 40, 15, -100e-12)
    times = signals.time_grid(40 * period, period / 200, uniform=False)
    ref = signals.clock_from_edges(ref_rises, period / 2, 60e-12, times)
    fb = signals.clock_from_edges(fb_rises, period / 2, 60e-12, times)
    error = measure.phase_error(measure.edges(times, ref, 0.9), measure.edges(times, fb, 0.9))
    assert np.max(np.abs(error[:15])) < 1e-18
    assert np.allclose(error[15:], -100e-12, rtol=1e-6, atol=0)


def test_nearest_fb_edge_is_paired():
    ref = np.array([10.0, 20.0, 30.0])
    fb = np.array([8.0, 12.5, 21.0, 29.5, 40.0])
    assert measure.phase_error(ref, fb) == pytest.approx([-2.0, 1.0, -0.5])
    assert measure.phase_error(ref, [100.0]) == pytest.approx([90.0, 80.0, 70.0])
    with pytest.raises(MeasureError):
        measure.phase_error(ref, fb, limit=1.5)


@pytest.mark.parametrize("ref, fb", [
    ([], [1.0]),
    ([1.0], []),
    ([2.0, 1.0], [1.0, 2.0]),
    ([1.0, np.nan], [1.0, 2.0]),
])
def test_bad_edge_lists_fail(ref, fb):
    with pytest.raises(MeasureError):
        measure.phase_error(ref, fb)


# power and averages

def test_power_of_a_ramp_current_on_uneven_steps():
    times, current = signals.ramp_current(1e-6, 1e-3, 1e3)
    assert close(measure.supply_power(times, current, 1.8), 1.8 * 1.5)
    assert close(measure.supply_power(times, current, 1.8, 0.5e-6, 1e-6), 1.8 * 1.75)
    assert close(measure.supply_power(times, current, 1.8, 0.1e-6, 0.3e-6), 1.8 * 1.2)
    # a plain mean of the samples would be far off here
    assert not np.isclose(-1.8e3 * current.mean(), 2.7, rtol=0.05)


def test_power_of_a_pulsed_current():
    times, current = signals.pulsed_current(50e6, 20, 2e-3, 5e-3, 0.25)
    assert close(measure.supply_power(times, current, 1.8), 1.8 * 3.25)
    assert close(measure.average(times, current), -3.25e-3)


def test_rms_of_a_square_wave():
    times, volts, _ = signals.clock(100e6, 10, samples=500)
    # plateau for 0.4 of a period, two linear ramps for 0.2
    expected = 1.8 * np.sqrt(0.4 + 0.2 / 3)
    assert close(measure.rms(times, volts, 0.0, 100e-9), expected, 1e-4)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-6), (0.0, 2e-6), (0.5e-6, 0.5e-6), (0.6e-6, 0.4e-6)])
def test_windows_outside_the_run_fail(start, stop):
    times, current = signals.ramp_current(1e-6, 1e-3, 1e3)
    with pytest.raises(MeasureError):
        measure.supply_power(times, current, 1.8, start, stop)


# settling

def test_settling_index():
    values = np.array([5.0, -3.0, 0.5, 2.0, 0.9, -0.4, 0.2, 0.1])
    assert measure.settling_index(values, 1.0) == 4
    assert measure.settling_index(values, 1.0, target=0.5) == 4
    assert measure.settling_index(values, 0.5) == 5
    assert measure.settling_index(values, 10.0) == 0
    assert measure.settling_time(np.arange(8) * 2.0, values, 1.0) == 8.0


def test_unsettled_or_empty_fails():
    with pytest.raises(MeasureError):
        measure.settling_index([0.0, 0.0, 3.0], 1.0)
    with pytest.raises(MeasureError):
        measure.settling_index([], 1.0)
    with pytest.raises(MeasureError):
        measure.settling_index([0.0, np.nan], 1.0)


# worst-case picks

@pytest.mark.parametrize("key, name, value", [
    ("max", "slow", 9.5),
    ("min", "tt", -12.0),
    ("abs", "tt", -12.0),
    (lambda value: abs(value - 7.0), "tt", -12.0),
])
def test_worst_in_either_order(key, name, value):
    values = [("tt", -12.0), ("slow", 9.5), ("fast", 4.0)]
    for order in (values, values[::-1], [values[1], values[0], values[2]]):
        assert measure.worst(order, key) == (name, value)
        assert measure.worst(dict(order), key) == (name, value)


@pytest.mark.parametrize("key, name, value", [
    ("max", "fast", 0.8),
    ("min", "slow", -0.3),
    ("abs", "fast", 0.8),
])
def test_worst_picks_differ_by_key(key, name, value):
    values = {"tt": 0.1, "slow": -0.3, "fast": 0.8}
    reverse = dict(reversed(list(values.items())))
    assert measure.worst(values, key) == measure.worst(reverse, key) == (name, value)


def test_worst_tie_does_not_depend_on_order():
    values = [("slow", 3.0), ("fast", 3.0), ("tt", 1.0)]
    assert measure.worst(values) == measure.worst(values[::-1]) == ("fast", 3.0)


def test_worst_figures_across_corners():
    runs = {
        "tt": {"jitter": 8.0, "margin": 61.0},
        "slow": {"jitter": 11.0, "margin": 57.0},
        "fast": {"jitter": 7.0, "margin": 66.0},
    }
    keys = {"jitter": "max", "margin": "min"}
    expected = {"jitter": ("slow", 11.0), "margin": ("slow", 57.0)}
    assert measure.worst_figures(runs, keys) == expected
    assert measure.worst_figures(dict(reversed(list(runs.items()))), keys) == expected
    runs["fast"] = {"jitter": 7.0}
    with pytest.raises(MeasureError):
        measure.worst_figures(runs, keys)


@pytest.mark.parametrize("values, key", [
    ([], "max"),
    ({}, "max"),
    ([("tt", 1.0), ("tt", 2.0)], "max"),
    ([("tt", 1.0), ("slow", float("nan"))], "max"),
    ([("tt", 1.0)], "largest"),
])
def test_worst_of_bad_input_fails(values, key):
    with pytest.raises(MeasureError):
        measure.worst(values, key)


def ramp_train(t, starts, width, vdd=1.8):
    """0 to vdd in width from each start, back to 0 half a period later."""
    v = np.zeros_like(t)
    for start in starts:
        v += vdd * np.clip((t - start) / width, 0, 1) - vdd * np.clip((t - start - 10e-9) / width, 0, 1)
    return v


def test_buffer_timing_known_delay_and_rise():
    t = np.linspace(0, 40e-9, 400001)
    source = ramp_train(t, [1e-9, 21e-9], 20e-12)
    output = ramp_train(t, [1.05e-9, 21.05e-9], 200e-12)
    delay, rise = measure.buffer_timing(t, source, output, 1.8)
    assert delay == pytest.approx(140e-12, abs=0.2e-12)
    assert rise == pytest.approx(160e-12, abs=0.2e-12)


def test_buffer_timing_with_its_inputs_swapped_reads_a_period_late():
    t = np.linspace(0, 40e-9, 400001)
    source = ramp_train(t, [1e-9, 21e-9], 20e-12)
    output = ramp_train(t, [1.05e-9, 21.05e-9], 200e-12)
    delay, rise = measure.buffer_timing(t, output, source, 1.8)
    assert delay == pytest.approx(20e-9 - 140e-12, abs=0.2e-12)
    assert rise == pytest.approx(16e-12, abs=0.2e-12)


def test_buffer_timing_without_output_edges_fails():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(measure.MeasureError):
        measure.buffer_timing(t, ramp_train(t, [1e-9], 20e-12), np.zeros_like(t), 1.8)
