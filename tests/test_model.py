import copy
import math

import numpy as np
import pytest
from scipy import signal

from brefab import model
from brefab.model import Loop, Parameters

# a typical corner as typed-in numbers, not measured: 32 bands roughly geometric from
# 1.2 GHz to 330 MHz at code 128, each spanning 18% of f from code 0 to 255
CENTRES = [1.2e9 * (330e6 / 1.2e9) ** (band / 31) for band in range(32)]
TYPICAL = {
    "corner": "tt",
    "vdd": 1.8,
    "fref": 50e6,
    "vref": 0.9,
    "ring_codes": [0, 128, 255],
    "ring_hz": [[0.91 * centre, centre, 1.09 * centre] for centre in CENTRES],
    "kp_bands": [10, 26],
    "kp_per_v": [0.25, 0.25],
    "supply_per_v": 0.3,
    "icp_up_a": [(48 + 4 * trim) * 1e-6 for trim in range(16)],
    "icp_dn_a": [(48 + 4 * trim) * 1e-6 for trim in range(16)],
    "t_reset_s": 0.46e-9,
    "r_ohm": 17e3,
    "c2_f": 0.65e-12,
    "tau_early_s": 70e-12,
    "tau_late_s": 70e-12,
    "offset_s": 1e-12,
    "t_div_s": 2.5e-9,
}
TAU = 17e3 * 0.65e-12


def typical(**changes):
    return Parameters.from_dict({**copy.deepcopy(TYPICAL), **changes})


def run(loop, band, code, cycles, divide=16, trim=8):
    return [loop.step(band, code, trim, divide, True, False) for _ in range(cycles)]


def relax(start, current, length):
    """vp offset from vref after length with current into R and C2, and its time integral."""
    level = current * 17e3
    settled = 1 - math.exp(-length / TAU)
    return level + (start - level) * (1 - settled), level * length + (start - level) * TAU * settled


def late_by(params, error, divide=16, **changes):
    """Cycle whose reference edge comes error before the fb edge, from exact lock."""
    locked, band, code = model.locked_parameters(params, divide)
    loop = Loop(locked, noise=False)
    loop.shift_reference(-error)
    loop.step(band, code, 8, divide, True, False)
    return loop.step(band, code, 8, divide, True, False)


# parameters

def test_parameters_round_trip():
    params = typical()
    assert Parameters.from_dict(params.to_dict()) == params
    narrow = params.with_window()
    assert narrow.tau_early_s == narrow.tau_late_s == 60e-12
    assert params.icp(8) == pytest.approx(80e-6)
    assert params.kp(3) == params.kp(17) == 0.25


def garble(name, value):
    values = copy.deepcopy(TYPICAL)
    if value is KeyError:
        del values[name]
    else:
        values[name] = value
    return values


@pytest.mark.parametrize("values", [
    garble("t_div_s", KeyError),
    garble("r_ohm", float("nan")),
    garble("c2_f", float("inf")),
    garble("icp_up_a", TYPICAL["icp_up_a"][:15]),
    garble("vref", "0.9"),
    garble("vdd", True),
    garble("c2_f", -0.65e-12),
    garble("corner", 3),
    garble("wtrim", 1),
    garble("ring_hz", TYPICAL["ring_hz"][:31]),
    garble("ring_hz", [row[:2] for row in TYPICAL["ring_hz"]]),
    garble("ring_hz", [row[::-1] for row in TYPICAL["ring_hz"]]),
    garble("ring_codes", [0, 127, 255]),
    garble("ring_codes", [0, 128.5, 255]),
    garble("kp_per_v", [0.25]),
    garble("kp_bands", [10, 10]),
    garble("icp_dn_a", [["8e-5"]] * 16),
    [1.0, 2.0],
])
def test_missing_or_garbled_parameters_fail(values):
    with pytest.raises(ValueError):
        Parameters.from_dict(values)


def partial(*whole):
    """TYPICAL with every band at code 128 and only the given bands at codes 0 and 255."""
    table = [row if band in whole else [None, row[1], None] for band, row in enumerate(TYPICAL["ring_hz"])]
    return typical(ring_hz=table)


def test_partial_table_reads_its_measured_entries():
    params = partial(10, 26)
    assert Parameters.from_dict(params.to_dict()) == params
    assert params.whole_bands() == [10, 26]
    assert params.table[10] == typical().table[10]
    assert params.table[3][128] == TYPICAL["ring_hz"][3][1]
    assert model.choose_band(params, 16) == 10 and model.choose_band(params, 8) == 26
    assert model.lock_code(params, 10, 16) == pytest.approx(model.lock_code(typical(), 10, 16), abs=1e-9)
    assert params.lsb(26, 100) == typical().lsb(26, 100)


@pytest.mark.parametrize("read", [
    lambda params: params.table[11][127],
    lambda params: params.table[11][0],
    lambda params: params.table[11][120:130],
    lambda params: params.curves[11](128),
    lambda params: params.lsb(11, 128),
    lambda params: model.lock_code(params, 11, 16),
    lambda params: model.linear_loop(params, 16, mode="tracking"),
])
def test_partial_table_fails_on_an_entry_it_lacks(read):
    # band 11 has only code 128; band search at N = 16 keeps band 10, whose curve is missing here
    params = partial(26)
    with pytest.raises(model.Unmeasured):
        read(params)


def test_loop_fails_where_the_table_lacks_the_code():
    loop = Loop(partial(10), noise=False)
    run(loop, 11, 128, 3, divide=13)
    run(loop, 10, 200, 3, divide=13)
    with pytest.raises(model.Unmeasured, match="band 11 at code 129"):
        loop.step(11, 129, 8, 13, False, False)


@pytest.mark.parametrize("row", [[2.0e9, None, 1.0e9], [None, 1.0e9, 0.9e9], [None, -1.0e9, None],
                                 [None, "1e9", None], [None, 1e9]])
def test_partial_row_must_rise_and_be_numbers(row):
    table = copy.deepcopy(TYPICAL["ring_hz"])
    table[5] = row
    with pytest.raises(ValueError):
        typical(ring_hz=table)


def test_unreachable_lock_code_fails():
    with pytest.raises(ValueError):
        model.lock_code(typical(), 0, 16)


# ring and divider

@pytest.mark.parametrize("supply", [0.0, -0.09])
def test_ring_at_constant_current_gives_n_periods(supply):
    params = typical()
    loop = Loop(params, noise=False)
    loop.set_supply(supply)
    frequency = params.table[12][200] * (1 + 0.3 * supply)
    edges = []
    for cycle in range(30):
        step = loop.step(12, 200, 8, 13, False, False)
        edges += [cycle / 50e6 + edge for edge in step.fb_edges]
        assert step.vp == 0.9
        assert step.frequency_hz == pytest.approx(frequency, rel=1e-12)
    assert np.allclose(np.diff(edges), 13 / frequency, rtol=1e-9, atol=0)


@pytest.mark.parametrize("factor", [0.9142, 1.0659])
def test_ring_factor_scales_every_band(factor):
    params = typical()
    loop = Loop(params, noise=False)
    loop.set_supply(-0.09)
    loop.set_ring_factor(factor)
    frequency = params.table[12][200] * (1 + 0.3 * -0.09) * factor
    for _ in range(5):
        step = loop.step(12, 200, 8, 13, False, False)
    assert step.frequency_hz == pytest.approx(frequency, rel=1e-12)


@pytest.mark.parametrize("factor", [0.0, -1.0, float("nan")])
def test_ring_factor_must_be_positive(factor):
    with pytest.raises(ValueError):
        Loop(typical(), noise=False).set_ring_factor(factor)


def test_reload_restarts_the_count():
    params = typical()
    loop = Loop(params, noise=False)
    run(loop, 12, 200, 3, divide=13)
    frequency = params.table[20][90]
    step = loop.step(20, 90, 8, 9, False, True)
    assert step.fb_edges[0] == pytest.approx(2.5e-9 + 1 / frequency, rel=1e-12)
    later = loop.step(20, 90, 8, 9, False, False)
    assert later.fb_edges[0] + 20e-9 - step.fb_edges[0] == pytest.approx(9 / frequency, rel=1e-12)


def test_band_choice_follows_the_binary_search():
    params = typical()
    assert model.choose_band(params, 16) == 10
    assert model.choose_band(params, 8) == 26
    # a slow band 8 turns the search away from band 10, the nearest one
    table = copy.deepcopy(TYPICAL["ring_hz"])
    table[8] = [455e6, 500e6, 545e6]
    assert model.choose_band(typical(ring_hz=table), 16) == 7


# pump and filter

def test_pump_pulse_into_r_and_c2():
    up = [(48 + 4 * trim) * 1e-6 for trim in range(16)]
    down = [0.97 * current for current in up]
    params, band, code = model.locked_parameters(typical(icp_up_a=up, icp_dn_a=down), 16)
    period = 1 / params.fref
    mismatch = up[8] - down[8]
    error = 200e-12

    loop = Loop(params, noise=False)
    loop.shift_reference(-error)
    first = loop.step(band, code, 8, 16, True, False)
    second = loop.step(band, code, 8, 16, True, False)
    third = loop.step(band, code, 8, 16, True, False)

    # the first cycle carries only the reset pulse, with both sources on
    offset, _ = relax(0.0, mismatch, 0.46e-9)
    start, _ = relax(offset, 0.0, period - error - 0.46e-9)
    assert first.vp - 0.9 == pytest.approx(start, rel=1e-9)

    # up from the reference edge to fb, then both for the reset pulse
    width = second.phase_error_s
    assert width == pytest.approx(error, abs=10e-12)
    assert second.fb_edges[0] == width
    assert second.bb_late and second.vp > 0.9
    offset, _ = relax(start, up[8], width)
    offset, _ = relax(offset, mismatch, 0.46e-9)
    end, _ = relax(offset, 0.0, period - width - 0.46e-9)
    assert second.vp - 0.9 == pytest.approx(end, rel=1e-9)
    assert not second.vp - 0.9 == pytest.approx(2 * end, rel=0.1)

    # the ring's phase between the two divider counts is exactly 16 cycles
    pieces = [(0.46e-9, mismatch), (period - error - 0.46e-9, 0.0),
              (width, up[8]), (0.46e-9, mismatch), (period - width - 0.46e-9, 0.0), (period, 0.0)]
    counts = [period - error + width - 2.5e-9, 2 * period - error + third.fb_edges[0] - 2.5e-9]
    frequency = params.table[band][code]
    time = offset = area = 0.0
    marks = []
    for length, current in pieces:
        for count in counts:
            if time <= count < time + length:
                marks.append(area + relax(offset, current, count - time)[1])
        offset, piece = relax(offset, current, length)
        area += piece
        time += length
    phase = frequency * (counts[1] - counts[0] + 0.25 * (marks[1] - marks[0]))
    assert phase == pytest.approx(16, abs=1e-9)


def test_vp_stays_within_the_pump_headroom():
    cycle = late_by(typical(), 8e-9)
    params, band, code = model.locked_parameters(typical(), 16)
    assert cycle.peak_frequency_hz == pytest.approx(params.table[band][code] * (1 + 0.25 * 0.6), rel=1e-12)
    assert 0.9 < cycle.vp < 1.5


def test_pump_disabled_leaves_vp_at_vref():
    params, band, code = model.locked_parameters(typical(), 16)
    loop = Loop(params, noise=False)
    loop.shift_reference(-300e-12)
    run(loop, band, code, 3)
    step = loop.step(band, code, 8, 16, False, False)
    assert step.vp == 0.9
    assert step.frequency_hz == pytest.approx(params.table[band][code], rel=1e-12)


# samplers

@pytest.mark.parametrize("error, late, early, window_late", [
    (-5.5e-12, False, False, False),
    (-4.5e-12, True, False, False),
    (-70.5e-12, False, True, False),
    (-69.5e-12, False, False, False),
    (79.5e-12, True, False, False),
    (80.5e-12, True, False, True),
])
def test_samplers_flip_at_their_offsets(error, late, early, window_late):
    # a positive center offset decides late while fb leads by less than it
    params = typical(offset_s=5e-12, tau_early_s=70e-12, tau_late_s=80e-12)
    cycle = late_by(params, error)
    assert cycle.phase_error_s == pytest.approx(error, abs=1e-18)
    assert (cycle.bb_late, cycle.win_early, cycle.win_late) == (late, early, window_late)


# loop

@pytest.mark.parametrize("sign", [1, -1])
def test_phase_step_keeps_its_sign(sign):
    params, band, code = model.locked_parameters(typical(), 16)
    frequency = params.table[band][code]
    loop = Loop(params, noise=False)
    loop.shift_reference(-sign * 50e-12)
    loop.step(band, code, 8, 16, True, False)
    cycles = run(loop, band, code, 12)
    errors = np.array([cycle.phase_error_s for cycle in cycles])

    assert errors[0] == pytest.approx(sign * 50e-12, rel=1e-6)
    assert cycles[0].bb_late == (sign > 0)
    assert np.sign(cycles[0].vp - 0.9) == sign
    assert np.sign(cycles[0].frequency_hz - frequency) == sign
    assert np.all(np.sign(errors) == sign)
    assert np.all(np.diff(np.abs(errors)) < 0)
    assert abs(errors[10]) < 0.1 * abs(errors[0])


def test_step_response_and_agreement():
    times, errors = model.step_response(typical(), 16)
    assert errors.size == times.size == 50
    assert errors[0] == pytest.approx(-100e-12, rel=1e-6)
    assert abs(errors[-1]) < 1e-15
    assert model.agreement(errors, errors, 100e-12) == 0.0
    shifted = errors.copy()
    shifted[3] += 15e-12
    assert model.agreement(errors, shifted, 100e-12) == pytest.approx(0.15)
    assert model.agreement(shifted, errors, -100e-12) == pytest.approx(0.15)


@pytest.mark.parametrize("model_side, transistors, step", [
    ([0.0, 1.0], [0.0, 1.0, 2.0], 1.0),
    ([0.0, np.nan], [0.0, 1.0], 1.0),
    ([0.0, 1.0], [0.0, 1.0], 0.0),
    ([], [], 1.0),
])
def test_garbled_agreement_fails(model_side, transistors, step):
    with pytest.raises(ValueError):
        model.agreement(model_side, transistors, step)


def test_held_fraction_moves_the_static_error():
    params = typical()
    _, errors = model.step_response(params, 16, fraction=0.5)
    band = model.choose_band(params, 16)
    code = round(model.lock_code(params, band, 16))
    # the ring runs half an LSB slow, so fb lags by what the proportional path needs to hold it
    held = 0.5 * params.lsb(band, code + 0.25) * 20e-9 / 0.34
    assert errors[-1] == pytest.approx(held, rel=0.03)


# linear loop

def test_hold_gain_and_crossover():
    loop = model.linear_loop(typical(), 16)
    assert loop.gain == pytest.approx(80e-6 * 17e3 * 0.25)
    assert loop.fc() == pytest.approx(0.34 * 50e6 / (2 * math.pi))
    assert loop.pole_hz() == pytest.approx(14.40e6, rel=1e-3)
    assert 0.9 < loop.crossover() / loop.fc() < 1.0


@pytest.mark.parametrize("divide", [8, 16])
def test_bandwidth_matches_the_step_response(divide):
    params = typical()
    _, errors = model.step_response(params, divide)
    measured = model.step_bandwidth(errors, 100e-12, 50e6)
    assert measured == pytest.approx(model.linear_loop(params, divide).bandwidth(), rel=0.01)


def test_doubled_pump_current_moves_the_bandwidth_as_predicted():
    doubled = [2 * (48 + 4 * trim) * 1e-6 for trim in range(16)]
    base = typical()
    strong = typical(icp_up_a=doubled, icp_dn_a=doubled)
    predicted = [model.linear_loop(params, 16).bandwidth() for params in (base, strong)]
    measured = [model.step_bandwidth(model.step_response(params, 16)[1], 100e-12, 50e6)
                for params in (base, strong)]
    assert measured[0] == pytest.approx(predicted[0], rel=0.02)
    assert measured[1] == pytest.approx(predicted[1], rel=0.02)
    assert measured[1] / measured[0] == pytest.approx(predicted[1] / predicted[0], rel=0.02)
    assert model.linear_loop(strong, 16).fc() == pytest.approx(2 * model.linear_loop(base, 16).fc())


def test_tracking_adds_the_integral_path():
    params = typical()
    hold = model.linear_loop(params, 16, mode="hold")
    coarse = model.linear_loop(params, 16, mode="tracking", sigma=3e-12)
    fine = model.linear_loop(params, 16, mode="tracking", sigma=1e-12)
    assert fine.phase_margin() < coarse.phase_margin() < hold.phase_margin()
    assert hold.bandwidth() < coarse.bandwidth() < fine.bandwidth()
    assert coarse.integral == pytest.approx(math.sqrt(2 / math.pi) / 3e-12 / 256 * params.lsb(10, 143.6), rel=1e-3)
    with pytest.raises(ValueError):
        model.linear_loop(params, 16, mode="track")


def test_loop_figures_name_the_worse_case():
    figures = model.loop_figures(typical())
    assert figures["phase_margin_case"].startswith("tracking")
    assert figures["phase_margin_deg"] == min(figures[f"phase_margin_{mode}_n{divide}_deg"]
                                              for mode in ("hold", "tracking") for divide in (8, 16))
    assert figures["bandwidth_case"].startswith("hold")


@pytest.mark.parametrize("values, name", [
    ([("hold", 3.6e6), ("tracking", 4.9e6)], "tracking"),
    ([("hold", 2.8e6), ("tracking", 4.9e6)], "hold"),
    ([("hold", 3.6e6), ("tracking", 5.3e6)], "tracking"),
])
def test_worse_bandwidth_in_either_order(values, name):
    assert model.worse_bandwidth(values)[0] == name
    assert model.worse_bandwidth(values[::-1])[0] == name
    assert model.worse_bandwidth(dict(values[::-1]))[0] == name


def test_worse_margin_in_either_order():
    values = {"hold": 75.8, "tracking": 68.2}
    assert model.worse_margin(values) == ("tracking", 68.2)
    assert model.worse_margin(dict(reversed(list(values.items())))) == ("tracking", 68.2)


# noise

def band_jitter(errors, fref):
    """Rms (s) of a phase error sequence from 10 kHz to 25 MHz, from its Welch periodogram."""
    frequency, density = signal.welch(errors, fs=fref, nperseg=2 ** 14)
    inside = (frequency >= model.JITTER_BAND[0]) & (frequency <= model.JITTER_BAND[1])
    return math.sqrt(np.trapezoid(density[inside], frequency[inside]))


@pytest.mark.parametrize("shape", ["flicker", "white"])
def test_ring_noise_leaves_its_jitter_through_the_loop(shape):
    params, band, code = model.locked_parameters(typical(), 16)
    shapes = {} if shape == "flicker" else {"ring_devices": [0.0] * (len(model.NOISE_CORNERS) - 1) + [1.0]}
    loop = Loop(params, seed=5, shapes=shapes, ring_sources=0.0, pump=0.0, detector=0.0, reference=0.0)
    errors = np.array([cycle.phase_error_s for cycle in run(loop, band, code, 2 ** 16)])
    assert band_jitter(errors, params.fref) == pytest.approx(5e-12, rel=0.05)


# flicker frequency noise turning white at 300 kHz, at a known level
CORNER = 300e3
LEVEL = 1e-14


def frequency_noise(frequency, corner=CORNER, level=LEVEL):
    """One-sided S_y (1/Hz)."""
    return level * (corner / frequency + 1)


def test_injected_frequency_noise_follows_its_target():
    params = typical()
    period = 1 / params.fref
    frequency = np.geomspace(1e3, params.fref / 2, 2001)
    shape = model.noise_shape(frequency, frequency_noise(frequency) / frequency ** 2, params.fref)
    assert model.shape_error(shape, frequency, frequency_noise(frequency) / frequency ** 2, params.fref) < 0.2

    # the jitter this noise leaves through the loop, each cycle's phase step T times its frequency noise
    band = np.geomspace(*model.JITTER_BAND, 4001)
    loop = model.linear_loop(params, 16, 8, "hold")
    phase = period ** 2 * frequency_noise(band) / (2 * np.sin(np.pi * band * period)) ** 2
    rms = math.sqrt(np.trapezoid(phase * np.abs(loop.error(band)) ** 2, band))
    variances = model.ring_stages(params, {"ring_sources": rms}, {"ring_sources": shape})

    steps = model.FrequencyNoise(variances, params.fref, np.random.default_rng(11)).take(2 ** 21)
    found, density = signal.welch(steps, fs=params.fref, nperseg=2 ** 14)

    def misses(**target):
        """dB from the target at 10 kHz to 10 MHz, averaged over 20% around each point."""
        values = []
        for point in np.geomspace(10e3, 10e6, 13):
            near = (found > point / 1.1) & (found < point * 1.1)
            values.append(10 * np.log10(np.mean(density[near]) / np.mean(period ** 2 * frequency_noise(
                found[near], **target))))
        return np.abs(values)

    assert np.max(misses()) < 1.0
    # tight enough for a wrong corner or a level 3 dB out
    assert np.max(misses(corner=1e6)) > 3.0
    assert np.max(misses(corner=100e3)) > 2.0
    assert np.min(misses(level=2 * LEVEL)) > 2.0


def test_stages_follow_flicker_and_refuse_what_they_cannot_follow():
    frequency = np.geomspace(10e3, 25e6, 1201)
    flicker = model.flicker_shape(50e6)
    assert len(flicker) == len(model.NOISE_CORNERS)
    assert sum(flicker) == pytest.approx(1.0)
    assert model.shape_error(flicker, frequency, frequency ** -3.0, 50e6) < model.NOISE_FIT_DB
    # a sum of first-order stages falls no faster than 1/f^2 in frequency noise
    with pytest.raises(ValueError, match="miss"):
        model.noise_shape(frequency, frequency ** -3.0 / (1 + (frequency / 2e6) ** 4), 50e6)
    with pytest.raises(ValueError, match="positive"):
        model.noise_shape(frequency, np.zeros(frequency.size), 50e6)
    with pytest.raises(ValueError, match="ends"):
        model.noise_shape(frequency[:600], frequency[:600] ** -3.0, 50e6)


def test_frequency_noise_is_one_sequence_however_it_is_read():
    variances = np.array(model.flicker_shape(50e6)) * 1e-24
    whole = model.FrequencyNoise(variances, 50e6, np.random.default_rng(3)).take(10000)
    noise = model.FrequencyNoise(variances, 50e6, np.random.default_rng(3))
    pieces = [noise.next() for _ in range(5000)] + list(noise.take(3000)) + [noise.next() for _ in range(2000)]
    assert np.array_equal(whole, pieces)
    louder = model.FrequencyNoise(4 * variances, 50e6, np.random.default_rng(3)).take(10000)
    assert np.allclose(louder, 2 * whole, rtol=1e-12, atol=0)


def test_noise_is_seeded():
    params, band, code = model.locked_parameters(typical(), 16)
    first, second, other = (Loop(params, seed=seed) for seed in (7, 7, 8))
    errors = [[cycle.phase_error_s for cycle in run(loop, band, code, 50)] for loop in (first, second, other)]
    assert errors[0] == errors[1]
    assert errors[0] != errors[2]
    quiet = Loop(params, noise=False)
    assert max(abs(cycle.phase_error_s) for cycle in run(quiet, band, code, 50)) < 1e-18


@pytest.mark.parametrize("overrides", [{"ring": 1e-12}, {"pump": -1e-12}, {"detector": "2p"},
                                       {"shapes": {"pump": [1.0] * len(model.NOISE_CORNERS)}},
                                       {"shapes": {"ring_sources": [1.0]}},
                                       {"shapes": {"ring_sources": [-1.0] + [1.0] * (len(model.NOISE_CORNERS) - 1)}},
                                       {"shapes": {"ring_sources": [0.0] * len(model.NOISE_CORNERS)}}])
def test_bad_budget_overrides_fail(overrides):
    with pytest.raises(ValueError):
        Loop(typical(), **overrides)


@pytest.mark.parametrize("band, code, trim, divide", [(32, 128, 8, 16), (10, 256, 8, 16), (10, 128, 16, 16),
                                                     (10, 128, 8, 7), (10, 127.5, 8, 16)])
def test_controls_out_of_range_fail(band, code, trim, divide):
    with pytest.raises(ValueError):
        Loop(typical(), noise=False).step(band, code, trim, divide, True, False)
