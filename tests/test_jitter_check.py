import math

import numpy as np
import pytest

from brefab import jitter_check as check
from brefab.jitter_check import CheckError

PERIOD = 1.25e-9


def white_walk(cycles, step, seed):
    """Edge times of a clock whose periods carry independent jitter of step (s rms)."""
    random = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.cumsum(PERIOD + step * random.standard_normal(cycles))))


# accumulated jitter

def test_white_walk_grows_with_the_root_of_the_cycles():
    edges = white_walk(20000, 1e-12, 1)
    found = check.accumulated_jitter(check.edge_errors(edges), [1, 10, 100])
    assert found == pytest.approx(1e-12 * np.sqrt([1, 10, 100]), rel=0.06)


def test_growth_fit_gives_back_the_walk():
    lags = (1, 2, 5, 10, 20, 50, 100)
    white, flicker = check.growth_fit(lags, check.accumulated_jitter(check.edge_errors(white_walk(20000, 2e-12, 2)),
                                                                      lags))
    assert white == pytest.approx(2e-12, rel=0.1)
    assert flicker < 0.2e-12


def test_growth_fit_separates_a_linear_growth():
    lags = np.array([1, 2, 5, 10, 20, 50, 100])
    white, flicker = check.growth_fit(lags, np.sqrt((1e-12) ** 2 * lags + (0.3e-12 * lags) ** 2))
    assert white == pytest.approx(1e-12, rel=1e-6)
    assert flicker == pytest.approx(0.3e-12, rel=1e-6)


def test_a_frequency_offset_is_no_jitter():
    edges = np.arange(2001) * PERIOD * 1.003
    assert np.max(check.accumulated_jitter(check.edge_errors(edges), [1, 10, 100])) < 1e-18


def test_a_frequency_ramp_is_taken_out():
    index = np.arange(2001)
    errors = 1e-15 * index ** 2 + 1e-12 * np.random.default_rng(3).standard_normal(index.size)
    found = check.accumulated_jitter(errors, [50])
    assert found[0] == pytest.approx(math.sqrt(2) * 1e-12, rel=0.1)


def test_expected_accumulation_matches_the_walks():
    cycles, step, lags = 400, 1e-12, [1, 5, 20, 100]
    structure = step ** 2 * np.arange(cycles + 1)
    expected = check.expected_accumulation(structure, lags)
    walks = np.array([check.accumulated_jitter(np.cumsum(step * np.random.default_rng(seed).standard_normal(cycles + 1)),
                                               lags) ** 2 for seed in range(400)])
    assert expected == pytest.approx(np.sqrt(walks.mean(axis=0)), rel=0.03)
    # the ramp and curvature taken out leave less than the bare walk at long lags
    assert expected[-1] < step * math.sqrt(100) * 0.9


@pytest.mark.parametrize("edges", [
    [0.0, 1.0, 2.0],
    np.linspace(0, 1e-7, 50)[::-1],
    np.concatenate((np.linspace(0, 1e-7, 49), [np.nan])),
    np.ones(50),
])
def test_garbled_edges_fail(edges):
    with pytest.raises(CheckError):
        check.edge_errors(edges)


def test_lags_outside_the_run_fail():
    with pytest.raises(CheckError):
        check.accumulated_jitter(np.zeros(100), [1, 60])
    with pytest.raises(CheckError):
        check.accumulated_jitter(np.zeros(100), [0, 10])


def test_garbled_structure_fails():
    with pytest.raises(CheckError):
        check.expected_accumulation(np.array([1.0, *range(1, 20)]), [1, 2])
    with pytest.raises(CheckError):
        check.growth_fit([1, 2, 5], [1e-12, -1e-12, 2e-12])


# injected sources

def spectral_structure(density, lags, step):
    """The estimate's formula: E[(Q(t + tau) - Q(t))^2] = 4 integral S(f) sin^2(pi f tau) / (2 pi f)^2 df."""
    frequency = np.linspace(1.0, 0.5 / step, 2_000_001)
    values = []
    for lag in lags:
        tau = lag * step
        integrand = density(frequency) * np.sin(np.pi * frequency * tau) ** 2 / (2 * np.pi * frequency) ** 2
        values.append(4 * np.trapezoid(integrand, frequency))
    return np.array(values)


def test_charge_structure_of_white_noise():
    spectrum = check.Spectrum(1e-22, np.array([1e6]), np.array([0.0]), PERIOD)
    structure = spectrum.charge_structure(101)
    assert structure[100] == pytest.approx(1e-22 / 2 * 99.5 * PERIOD, rel=1e-9)


def test_charge_structure_follows_the_spectrum_of_a_slow_sequence():
    spectrum = check.Spectrum(0.0, np.array([2e6]), np.array([1e-16]), PERIOD)
    lags = [1, 10, 100, 400]
    structure = spectrum.charge_structure(401)[lags]
    assert structure == pytest.approx(spectral_structure(spectrum.density, lags, PERIOD), rel=0.03)


def test_drawn_samples_carry_the_covariance():
    spectrum = check.Spectrum(2e-22, np.array([3e6, 3e7]), np.array([4e-16, 1e-16]), PERIOD)
    samples = spectrum.draw(400000, np.random.default_rng(5))
    for lag in (0, 1, 10, 50):
        found = np.mean(samples[lag:] * samples[:samples.size - lag])
        assert found == pytest.approx(spectrum.covariance([lag])[0], rel=0.1)


def test_fit_matches_a_flicker_spectrum():
    frequency = np.geomspace(1e2, 1e10, 81)
    density = 1e-17 / frequency + 1e-23
    spectrum = check.fit_spectrum(frequency, density, PERIOD)
    assert check.match_db(spectrum, frequency, density) < 1.0
    assert spectrum.white == pytest.approx(1e-23, rel=0.3)


def test_fit_refuses_a_garbled_spectrum():
    frequency = np.geomspace(1e2, 1e10, 81)
    with pytest.raises(CheckError):
        check.fit_spectrum(frequency, -np.ones(81), PERIOD)
    with pytest.raises(CheckError):
        check.fit_spectrum(frequency[:40], np.ones(40), PERIOD)


def test_charge_at_integrates_the_joined_samples():
    samples = np.array([0.0, 1.0, 1.0, 0.0])
    assert check.charge_at(samples, 2.0, [0.0, 2.0, 6.0, 5.0]) == pytest.approx([0.0, 1.0, 4.0, 3.5])
