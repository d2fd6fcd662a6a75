import numpy as np
import pytest

from brefab import supply_step
from brefab.loop import SimulationFailed


def edges_of(frequency_at, stop, start=0.0):
    """Rising edges of a ring whose frequency follows frequency_at(t), by its integrated phase."""
    times = np.linspace(start, stop, 400001)
    rates = frequency_at(times)
    phase = np.concatenate(([0.0], np.cumsum((rates[1:] + rates[:-1]) / 2 * np.diff(times))))
    return np.interp(np.arange(1, int(phase[-1])), phase, times)


def test_step_gains_read_each_window_against_the_frequency_before():
    # 800 MHz, +2% from 5 ns after the step to 45 ns, +1% after: 0.4 /V and 0.2 /V for 50 mV
    def rate(t):
        after = t - supply_step.STEP_AT
        return 800e6 * (1 + np.where((after > 5e-9) & (after <= 45e-9), 0.02, np.where(after > 45e-9, 0.01, 0.0)))
    gains = supply_step.step_gains(edges_of(rate, 200e-9), 0.05)
    assert gains == pytest.approx([0.4, 0.4, 0.2], abs=0.01)
    down = supply_step.step_gains(edges_of(rate, 200e-9), -0.05)
    assert down == pytest.approx([-0.4, -0.4, -0.2], abs=0.01)


def test_ramp_gain_is_the_slope_of_ln_f_against_vdd():
    change = -0.09

    def rate(t):
        supply = change * np.clip((t - supply_step.RAMP_AT) / supply_step.RAMP_TIME, 0, 1)
        return 800e6 * np.exp(0.3 * supply)
    edges = edges_of(rate, supply_step.RAMP_AT + supply_step.RAMP_TIME + 50e-9)
    assert supply_step.ramp_gain(edges, change) == pytest.approx(0.3, rel=0.02)
    assert supply_step.ramp_gain(edges, -change) == pytest.approx(-0.3, rel=0.02)


def test_a_ring_that_stops_fails():
    edges = np.arange(1, 30) * 1.25e-9
    with pytest.raises(SimulationFailed):
        supply_step.step_gains(edges, 0.05)


def test_step_deck_moves_only_vdd(tmp_path):
    class Context:
        folder = tmp_path
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
        vdd = 1.8

        def includes(self):
            return [self.header, self.netlist]
    text = supply_step.step_deck(Context(), "up", 3, 128, 0.05, 40e-9, 200e-9, 1e-9)
    assert "vdd vdd 0 pwl(0 {vdd} 4e-08 {vdd} 4.1e-08 {vdd+0.0500})" in text
    assert "vdd vdd 0 {vdd}\n" not in text
