import numpy as np
import pytest

from brefab import deck, offset_bench
from brefab.offset_bench import OffsetError

SPAN = 256e-12
STEPS = 10


def step_at(flip, low_state=0):
    return lambda delay: low_state if delay < flip else 1 - low_state


def logged_search(name, flip, low_state=0):
    """The probe lines that a deck's search prints for a sampler flipping at flip, in ngspice's number format."""
    lines = []

    def decide(delay):
        state = step_at(flip, low_state)(delay)
        lines.append(f"probe {name} {delay:.6G} {state}")
        return state

    offset_bench.bisect(decide, -SPAN, SPAN, STEPS, low_state)
    return lines


# search

def test_known_flip_found_within_half_a_step():
    found = offset_bench.bisect(step_at(37.3e-12), -SPAN, SPAN, STEPS, 0)
    assert found == pytest.approx(37.3e-12, abs=0.26e-12)


def test_falling_sampler_found_at_negative_delay():
    found = offset_bench.bisect(step_at(-71.9e-12, low_state=1), -SPAN, SPAN, STEPS, 1)
    assert found == pytest.approx(-71.9e-12, abs=0.26e-12)


def test_swapped_sign_raises():
    with pytest.raises(OffsetError, match="early end"):
        offset_bench.bisect(step_at(10e-12, low_state=1), -SPAN, SPAN, STEPS, 0)


def test_flip_outside_the_span_raises():
    with pytest.raises(OffsetError, match="no flip"):
        offset_bench.bisect(step_at(300e-12), -SPAN, SPAN, STEPS, 0)
    with pytest.raises(OffsetError):
        offset_bench.bisect(step_at(-300e-12), -SPAN, SPAN, STEPS, 0)


def test_search_is_limited_by_count():
    calls = []
    offset_bench.bisect(lambda delay: calls.append(delay) or int(delay > 5e-12), -SPAN, SPAN, STEPS, 0)
    assert len(calls) == STEPS + 2


# probes from the log

def test_logged_search_replays_to_its_flip():
    log = "\n".join(["Circuit: bbpd sampler flips", *logged_search("bb_late", 12.4e-12),
                     *logged_search("win_early", -65.2e-12, low_state=1), "offset_done"])
    found = offset_bench.probes(log)
    assert offset_bench.replay(found["bb_late"], -SPAN, SPAN, STEPS, 0) == pytest.approx(12.4e-12, abs=0.26e-12)
    assert offset_bench.replay(found["win_early"], -SPAN, SPAN, STEPS, 1) == pytest.approx(-65.2e-12, abs=0.26e-12)


def test_missing_probes_raise():
    records = offset_bench.probes("\n".join(logged_search("bb_late", 12.4e-12)[:-1]))["bb_late"]
    with pytest.raises(OffsetError, match="probes"):
        offset_bench.replay(records, -SPAN, SPAN, STEPS, 0)
    with pytest.raises(OffsetError, match="probes"):
        offset_bench.replay([], -SPAN, SPAN, STEPS, 0)


def test_probe_off_the_search_path_raises():
    lines = logged_search("bb_late", 12.4e-12)
    lines[4] = "probe bb_late 1.0E-11 1"
    with pytest.raises(OffsetError, match="where the search goes"):
        offset_bench.replay(offset_bench.probes("\n".join(lines))["bb_late"], -SPAN, SPAN, STEPS, 0)


@pytest.mark.parametrize("line", ["probe bb_late 3.2E-11 0.5", "probe bb_late nan 1", "probe bb_late 3.2E-1x 1",
                                  "probe bb_late 3.2E-11 2"])
def test_garbled_probe_raises(line):
    with pytest.raises(OffsetError, match="garbled"):
        offset_bench.probes(line)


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


# the deck's search in ngspice

STAND_IN = """\
search stand-in
vfb_source fb_source 0 pwl(0 0 0.3n 0 0.35n 1.8)
* fb's area up to the end of the run, 1 V per 1 V ns, falls as fb comes later
bintegral 0 integral i = 1e-3*v(fb_source)
cintegral integral 0 1p
rintegral integral 0 1e12
blate late 0 v = v(integral) < {level} ? 1.8 : 0
bearly early 0 v = v(integral) > {level} ? 1.8 : 0
"""


def test_deck_search_finds_a_known_flip_in_ngspice(tmp_path):
    # fb from 0.3 ns plus the delay, rising in 50 ps, integrated to 1.35 ns
    flip = 37.3e-12
    level = 1.8 * 1e9 * (offset_bench.STOP - offset_bench.EDGE - flip - offset_bench.RISE / 2)
    lines = [STAND_IN.format(level=level), ".control", "set num_threads=1", "set numdgt=12"]
    lines += offset_bench.search_lines("late", 0, 1.8) + offset_bench.search_lines("early", 1, 1.8)
    lines += [f"echo {offset_bench.DONE}", ".endc", ".end", ""]
    (tmp_path / "search.sp").write_text("\n".join(lines))
    code, log = deck.run_ngspice("search.sp", tmp_path, timeout=120)
    found = offset_bench.probes(offset_bench.check_log(code, log))
    late = offset_bench.replay(found["late"], -SPAN, SPAN, STEPS, 0)
    early = offset_bench.replay(found["early"], -SPAN, SPAN, STEPS, 1)
    assert late == pytest.approx(flip, abs=0.5e-12)
    assert early == pytest.approx(flip, abs=0.5e-12)
