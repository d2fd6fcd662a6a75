import math

import numpy as np
import pytest

from brefab import offset_bench
from brefab.offset_bench import OffsetError

SPAN = 256e-12
STEPS = 10
LEVEL = 0.9


def step_at(flip, low_state=0, calls=None):
    """A sampler's output (V) that flips once at flip, from low_state below it."""

    def decide(delay):
        if calls is not None:
            calls.append(delay)
        state = low_state if delay < flip else 1 - low_state
        return 1.8 * state

    return decide


def slope_at(flip, width, low_state=0, calls=None):
    """An output that passes level at flip over about width either side, as a sampler still resolving."""

    def decide(delay):
        if calls is not None:
            calls.append(delay)
        rising = 1.8 / (1 + math.exp(-max(min((delay - flip) / width, 50), -50)))
        return rising if low_state == 0 else 1.8 - rising

    return decide


def bisection(decide, low_state):
    """The flip as a bisection of +-256 ps in 10 halvings finds it, both ends decided first."""
    low, high = -SPAN, SPAN
    assert (decide(low) > LEVEL) == bool(low_state) and (decide(high) > LEVEL) != bool(low_state)
    for _ in range(STEPS):
        middle = (low + high) / 2
        if (decide(middle) > LEVEL) == bool(low_state):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# search

def test_known_flip_found_within_half_a_step():
    found = offset_bench.flip(step_at(37.3e-12), 33.75e-12, 0, LEVEL)
    assert found == pytest.approx(37.3e-12, abs=0.26e-12)


def test_falling_sampler_found_at_negative_delay():
    found = offset_bench.flip(step_at(-71.9e-12, low_state=1), -36.25e-12, 1, LEVEL)
    assert found == pytest.approx(-71.9e-12, abs=0.26e-12)


@pytest.mark.parametrize("flip, start", [(97.6e-12, 33.75e-12), (-201.2e-12, 103.25e-12), (250.1e-12, -250e-12)])
def test_flip_far_from_the_start_found(flip, start):
    assert offset_bench.flip(step_at(flip), start, 0, LEVEL) == pytest.approx(flip, abs=0.26e-12)


@pytest.mark.parametrize("low_state", [0, 1])
def test_same_flip_as_a_bisection_of_the_grid(low_state):
    for flip in np.linspace(-97.3e-12, 131.9e-12, 23):
        for width in (0.2e-12, 0.7e-12, 2.5e-12):
            decide = slope_at(flip, width, low_state)
            found = offset_bench.flip(decide, 33.75e-12, low_state, LEVEL)
            assert found == pytest.approx(bisection(decide, low_state), rel=0, abs=1e-18)


def test_interpolation_takes_fewer_runs_than_a_bisection():
    calls = []
    found = offset_bench.flip(slope_at(36.1e-12, 0.8e-12, calls=calls), 33.75e-12, 0, LEVEL)
    assert found == pytest.approx(36.25e-12)
    assert len(calls) <= 5


def test_analog_output_points_the_outward_step():
    # starts about 2 ps off, as the equal-edge run's skews place them
    for flip, start, low_state in ((29.6e-12, 31.75e-12, 0), (-44.3e-12, -42e-12, 1)):
        analog, stepped = [], []
        found = offset_bench.flip(slope_at(flip, 1.5e-12, low_state, calls=analog), start, low_state, LEVEL)
        assert found == pytest.approx(round(flip / 0.5e-12 - 0.5) * 0.5e-12 + 0.25e-12)
        offset_bench.flip(slope_at(flip, 1e-15, low_state, calls=stepped), start, low_state, LEVEL)
        assert len(analog) <= 5 and len(analog) < len(stepped)


def test_swapped_sign_raises():
    with pytest.raises(OffsetError, match="no flip"):
        offset_bench.flip(step_at(10e-12, low_state=1), 33.75e-12, 0, LEVEL)
    with pytest.raises(OffsetError, match="early end"):
        offset_bench.flip(step_at(10e-12, low_state=1), -20e-12, 0, LEVEL)


def test_flip_outside_the_span_raises():
    with pytest.raises(OffsetError, match="no flip"):
        offset_bench.flip(step_at(300e-12), 33.75e-12, 0, LEVEL)
    with pytest.raises(OffsetError, match="early end"):
        offset_bench.flip(step_at(-300e-12), 33.75e-12, 0, LEVEL)


def test_search_is_limited_by_count():
    calls = []
    offset_bench.flip(step_at(-255.8e-12, calls=calls), 255e-12, 0, LEVEL)
    assert len(calls) <= offset_bench.LIMIT
    for seed in range(20):
        noise = iter(np.random.default_rng(seed).uniform(0, 1.8, 1000))
        calls = []

        def decide(delay):
            calls.append(delay)
            return next(noise)

        try:
            offset_bench.flip(decide, 0.0, 0, LEVEL)
        except OffsetError:
            pass
        assert len(calls) <= offset_bench.LIMIT


def test_output_not_a_number_raises():
    with pytest.raises(OffsetError, match="output nan"):
        offset_bench.flip(lambda delay: math.nan, 0.0, 0, LEVEL)


def test_known_outputs_are_not_simulated_again():
    decide = step_at(40.2e-12)
    known = [(delay, decide(delay)) for delay in (0.0, 34e-12, 40e-12, 40.5e-12)]
    calls = []
    found = offset_bench.flip(step_at(40.2e-12, calls=calls), 33.75e-12, 0, LEVEL, known)
    assert found == pytest.approx(40.25e-12)
    assert calls == []


def test_all_samplers_found_from_their_starts():
    # every flip 65 ps later than in the nominal circuit, as with the fb inverters dropped, the starts 2 ps off
    flips = {"bb_late": 98.6e-12, "win_early": 30.1e-12, "win_late": 171.3e-12}
    starts = {"bb_late": 100.6e-12, "win_early": 28.1e-12, "win_late": 173.3e-12}
    runs = []

    def probe(delay):
        runs.append(delay)
        return {name: slope_at(flips[name], 0.6e-12, low_state)(delay)
                for name, low_state in offset_bench.SAMPLERS.items()}

    found = offset_bench.search(probe, LEVEL, {}, starts)
    for name in flips:
        assert found[name] == pytest.approx(flips[name], abs=0.26e-12)
    assert len(runs) == len(set(runs)) <= 15


def test_each_search_begins_at_its_start(monkeypatch):
    begun = {}
    search_flip = offset_bench.flip

    def flip(decide, start, low_state, level, known=()):
        found = search_flip(decide, start, low_state, level, known)
        begun[found] = start
        return found

    monkeypatch.setattr(offset_bench, "flip", flip)
    flips = {"bb_late": 40.1e-12, "win_early": -27.3e-12, "win_late": 101.2e-12}
    starts = {"bb_late": 37.2e-12, "win_early": -30.9e-12, "win_late": 104.4e-12}

    def probe(delay):
        return {name: step_at(flips[name], low_state)(delay) for name, low_state in offset_bench.SAMPLERS.items()}

    found = offset_bench.search(probe, LEVEL, {}, starts)
    for name in flips:
        assert found[name] == pytest.approx(flips[name], abs=0.26e-12)
        assert begun[found[name]] == starts[name]


def test_starts_from_known_skews():
    skews = {"bb_late": 37.65e-12, "win_early": 122.14e-12, "win_late": -22.67e-12}
    found = offset_bench.starts(skews)
    # data that reaches a sampler later needs an earlier fb edge at the sources
    assert found["bb_late"] == pytest.approx(70.87e-12 - 37.65e-12)
    assert found["win_early"] == pytest.approx(82.45e-12 - 122.14e-12)
    assert found["win_late"] == pytest.approx(74.33e-12 + 22.67e-12)


def sampler_plot(edges, vdd=1.8):
    """Waveforms at every sampler's pins: inp and inn swap at the data edge, the clock rises at its edge."""
    time = np.linspace(0, 0.6e-9, 1201)
    plot = {"time": time}
    for name, (inp, inn, clock) in offset_bench.SAMPLER_PINS.items():
        data, clock_edge = edges[name]
        rising = ramp(time, data - 30e-12, vdd, 60e-12)
        high_first = name != "win_early"
        plot[f"v(xbbpd.{inp})"] = vdd - rising if high_first else rising
        plot[f"v(xbbpd.{inn})"] = rising if high_first else vdd - rising
        plot[f"v(xbbpd.{clock})"] = ramp(time, clock_edge - 30e-12, vdd, 60e-12)
    return plot


def test_sampler_skews_of_known_edges():
    edges = {"bb_late": (0.32e-9, 0.28e-9), "win_early": (0.41e-9, 0.29e-9), "win_late": (0.25e-9, 0.275e-9)}
    found = offset_bench.sampler_skews(sampler_plot(edges), 1.8)
    assert found["bb_late"] == pytest.approx(40e-12, abs=0.2e-12)
    assert found["win_early"] == pytest.approx(120e-12, abs=0.2e-12)
    assert found["win_late"] == pytest.approx(-25e-12, abs=0.2e-12)


def test_sampler_skews_without_their_edges_raise():
    edges = {"bb_late": (0.32e-9, 0.28e-9), "win_early": (0.41e-9, 0.29e-9), "win_late": (0.25e-9, 0.275e-9)}
    plot = sampler_plot(edges)
    del plot["v(xbbpd.clock_late)"]
    with pytest.raises(OffsetError, match="win_late"):
        offset_bench.sampler_skews(plot, 1.8)
    plot = sampler_plot(edges)
    plot["v(xbbpd.clock_center)"] = np.zeros_like(plot["time"])
    with pytest.raises(OffsetError, match="bb_late"):
        offset_bench.sampler_skews(plot, 1.8)
    plot = sampler_plot(edges)
    plot["v(xbbpd.fb_early)"] = plot["v(xbbpd.fb_early_n)"]
    with pytest.raises(OffsetError, match="win_early"):
        offset_bench.sampler_skews(plot, 1.8)


# probe output

def probe_text(delay, values):
    return "\n".join(["ngspice 5 -> tran 1p 1.07e-09 0 4e-12", "No. of Data Rows : 290",
                      *(f"probe {name} {delay:.6g} {value}" for name, value in values.items())])


def test_probe_outputs_read():
    values = {"bb_late": "0.872482", "win_early": "1.94758E-06", "win_late": "1.8"}
    found = offset_bench.probe_outputs(probe_text(31.5e-12, values), 31.5e-12)
    assert found == {"bb_late": pytest.approx(0.872482), "win_early": pytest.approx(1.94758e-6),
                     "win_late": pytest.approx(1.8)}


@pytest.mark.parametrize("values, match", [
    ({"bb_late": "0.87", "win_early": "0"}, "no output of win_late"),
    ({"bb_late": "0.87", "win_early": "0", "win_late": "nan"}, "garbled"),
    ({"bb_late": "0.8x7", "win_early": "0", "win_late": "0"}, "garbled"),
])
def test_probe_outputs_missing_or_garbled_raise(values, match):
    with pytest.raises(OffsetError, match=match):
        offset_bench.probe_outputs(probe_text(31.5e-12, values), 31.5e-12)


def test_probe_outputs_of_another_delay_or_after_an_error_raise():
    values = {"bb_late": "0.87", "win_early": "0", "win_late": "0"}
    with pytest.raises(OffsetError, match="garbled"):
        offset_bench.probe_outputs(probe_text(32e-12, values), 31.5e-12)
    with pytest.raises(OffsetError, match="timestep too small"):
        offset_bench.probe_outputs("doAnalyses: timestep too small\n" + probe_text(31.5e-12, values), 31.5e-12)


def test_pins_lines_write_equal_edges_and_every_sampler():
    lines = " ".join(offset_bench.pins_lines(1.8, "pins.raw"))
    assert "@vref_source[pwl] = [ 0 0 2e-11 0 7e-11 1.8 ]" in lines
    assert "@vfb_source[pwl] = [ 0 0 2e-11 0 7e-11 1.8 ]" in lines
    assert "tran 1p 6.2e-10 0 4e-12" in lines
    assert "write pins.raw v(ref) v(fb) v(xbbpd.fb_center_n) v(xbbpd.fb_center) v(xbbpd.clock_center)" in lines
    assert "v(xbbpd.clock_early)" in lines and "v(xbbpd.clock_late)" in lines


def test_probe_lines_keep_the_edges_apart_by_the_delay():
    late = " ".join(offset_bench.probe_lines(34e-12, 1.8))
    assert "@vref_source[pwl] = [ 0 0 2e-11 0 7e-11 1.8 ]" in late
    assert "@vfb_source[pwl] = [ 0 0 5.4e-11 0 1.04e-10 1.8 ]" in late
    assert "tran 1p 1.07e-09 0 4e-12" in late
    early = " ".join(offset_bench.probe_lines(-41e-12, 1.8))
    assert "@vref_source[pwl] = [ 0 0 6.1e-11 0 1.11e-10 1.8 ]" in early
    assert "@vfb_source[pwl] = [ 0 0 2e-11 0 7e-11 1.8 ]" in early
    assert "tran 1p 1.111e-09 0 4e-12" in early


def test_log_without_its_end_or_with_an_error_raises():
    with pytest.raises(OffsetError, match="ends before"):
        offset_bench.check_log(0, "probe bb_late 0 0\n")
    with pytest.raises(OffsetError, match="exit"):
        offset_bench.check_log(0, "Error: no such vector bb_late\noffset_done\n")
    with pytest.raises(OffsetError, match="exit 1"):
        offset_bench.check_log(1, "offset_done\n")
    assert offset_bench.check_log(0, "probe bb_late 0 0\noffset_done\n")


# figures

def test_figures_from_known_flips():
    flips = {"bb_late": 35e-12, "win_early": -40e-12, "win_late": 115e-12}
    found = offset_bench.figures(flips, -30e-12)
    assert found["detector_offset_ps"] == pytest.approx(5.0)
    assert found["window_early_ps"] == pytest.approx(-70.0)
    assert found["window_late_ps"] == pytest.approx(85.0)
    # 80 ps late of the center against 75 ps early of it
    assert found["window_skew_ps"] == pytest.approx(5.0)
    assert found["pin_skew_ps"] == pytest.approx(-30.0)


def ramp(time, start, vdd=1.8, rise=60e-12):
    return np.clip((time - start) / rise, 0, 1) * vdd


def test_pin_skew_of_known_edges():
    time = np.linspace(0, 1.35e-9, 2701)
    found = offset_bench.pin_skew(time, ramp(time, 0.4e-9), ramp(time, 0.4e-9 - 31.5e-12), 1.8)
    assert found == pytest.approx(-31.5e-12, abs=0.2e-12)
    found = offset_bench.pin_skew(time, ramp(time, 0.4e-9 - 31.5e-12), ramp(time, 0.4e-9), 1.8)
    assert found == pytest.approx(31.5e-12, abs=0.2e-12)


def test_pins_without_one_edge_each_raise():
    time = np.linspace(0, 1.35e-9, 2701)
    flat = np.zeros_like(time)
    with pytest.raises(OffsetError, match="edges"):
        offset_bench.pin_skew(time, ramp(time, 0.4e-9), flat, 1.8)
    twice = ramp(time, 0.2e-9) - ramp(time, 0.5e-9) + ramp(time, 0.8e-9)
    with pytest.raises(OffsetError, match="edges"):
        offset_bench.pin_skew(time, twice, ramp(time, 0.4e-9), 1.8)


# header

def test_mismatch_header_draws_the_seed():
    text = offset_bench.mismatch_header("tt", 17)
    assert ".param MC_MM_SWITCH=1" in text
    assert "MC_MM_SWITCH=0" not in text
    assert ".option seed=17" in text


# the session in ngspice

STAND_IN = """\
search stand-in
vref_source ref_source 0 pwl(0 0 20p 0 70p 1.8)
vfb_source fb_source 0 pwl(0 0 20p 0 70p 1.8)
rref ref_source ref 50
rfb fb_source fb 50
cref ref 0 1f
cfb fb 0 1f
* area of ref less fb up to the end of the run, 1.8 mV a ps of fb delay
bintegral 0 integral i = 1e-3*(v(ref_source)-v(fb_source))
cintegral integral 0 1p
rintegral integral 0 1e12
bbb bb_late 0 v = 0.9*(1+tanh((v(integral)-{late_level})/{width}))
bwe win_early 0 v = 0.9*(1-tanh((v(integral)-{early_level})/{width}))
bwl win_late 0 v = 0.9*(1+tanh((v(integral)-{window_level})/{width}))
"""


def test_session_finds_known_flips_in_ngspice(tmp_path):
    flips = {"bb_late": 36.3e-12, "win_early": -40.7e-12, "win_late": 171.1e-12}
    starts = {"bb_late": 33.2e-12, "win_early": -38.1e-12, "win_late": 168.9e-12}
    levels = {name: 1.8e9 * value for name, value in flips.items()}
    deck = STAND_IN.format(late_level=levels["bb_late"], early_level=levels["win_early"],
                           window_level=levels["win_late"], width=1.8e-3) + offset_bench.CONTROL
    with offset_bench.Session(tmp_path, deck, 1.8) as session:
        outputs = {}
        found = offset_bench.search(session.probe, 0.9, outputs, starts)
        session.close()
    for name, flip in flips.items():
        assert found[name] == pytest.approx(flip, abs=0.26e-12)
    log = (tmp_path / "offset.log").read_text()
    assert sum(line.startswith("probe bb_late ") for line in log.splitlines()) == len(outputs)


def test_session_pins_without_the_detector_raise(tmp_path):
    deck = STAND_IN.format(late_level=0, early_level=0, window_level=0, width=1e-3) + offset_bench.CONTROL
    with pytest.raises(OffsetError, match="pins"):
        with offset_bench.Session(tmp_path, deck, 1.8) as session:
            session.pins("pins.raw")


def test_session_with_a_broken_deck_raises(tmp_path):
    deck = STAND_IN.replace("bwl win_late", "xmissing win_late nosuchcell\n* bwl").format(
        late_level=0, early_level=0, window_level=0, width=1e-3) + offset_bench.CONTROL
    with pytest.raises(OffsetError):
        with offset_bench.Session(tmp_path, deck, 1.8) as session:
            session.probe(0.0)
