import pytest

from brefab import harness, logic_loop, mode_tables, relock_steps
from brefab.logic_cases import DIVIDES
from brefab.relock_steps import StepsFailed

PAIRS = {(source, target) for source in DIVIDES for target in DIVIDES if source != target}


def runs_of(order, start, time=lambda pair: 1e-6, peak=lambda pair: 0.0):
    """Relock results as logic_cases.relock gives them, along a tour."""
    runs = []
    source = start
    for target in order:
        pair = (source, target)
        runs.append({"from": source, "to": target, "time_s": time(pair), "peak_pct": peak(pair),
                     "loss_of_lock": False, "held_before": True, "hold_cycle": 60})
        source = target
    return runs


def calibration():
    entry = {"valid": 1, "band": 3, "code": 144}
    return {"calibration_cycles": 11000, "table": {str(divide): [entry, entry] for divide in DIVIDES}}


# the tour of N

@pytest.mark.parametrize("start", [8, 12, 16])
def test_tour_takes_every_pair_once(start):
    order = relock_steps.tour(start)
    steps = list(zip([start] + order[:-1], order))
    assert len(steps) == 72
    assert set(steps) == PAIRS
    assert order[-1] == start


def test_tour_outside_the_range_raises():
    with pytest.raises(ValueError):
        relock_steps.tour(17)


def test_step_size_is_signed_and_in_mhz():
    assert relock_steps.step_mhz(8, 16, 50e6) == pytest.approx(400.0)
    assert relock_steps.step_mhz(16, 8, 50e6) == pytest.approx(-400.0)
    assert relock_steps.step_mhz(12, 13, 50e6) == pytest.approx(50.0)


def test_pairs_follow_the_tour():
    order = relock_steps.tour(8)
    found = relock_steps.pairs(runs_of(order, 8), 8)
    assert set(found) == PAIRS
    assert found[(16, 8)]["from"] == 16 and found[(16, 8)]["to"] == 8


def test_pairs_out_of_order_or_short_raise():
    order = relock_steps.tour(8)
    runs = runs_of(order, 8)
    with pytest.raises(StepsFailed):
        relock_steps.pairs(runs[:-1], 8)
    runs[5]["to"] = 16
    with pytest.raises(StepsFailed):
        relock_steps.pairs(runs, 8)


# table layout

def test_peak_just_under_zero_prints_as_zero():
    assert relock_steps.peak_text(-0.01) == "0.0"
    assert relock_steps.peak_text(7.59) == "7.6"
    assert relock_steps.peak_text(-0.3) == "-0.3"


def test_table_round_trip_and_worst(tmp_path):
    order = relock_steps.tour(8)

    # a time of (from + to / 100) us, N = 13 to 16 never settled
    def time(pair):
        return None if pair == (13, 16) else (pair[0] + pair[1] / 100) * 1e-6

    found = relock_steps.pairs(runs_of(order, 8, time, lambda pair: pair[1] - pair[0]), 8)
    quiet = relock_steps.pairs(runs_of(order, 8), 8)
    lines = relock_steps.table_lines(found, calibration(), quiet, calibration(), 50e6, 50e-6)
    path = tmp_path / "table.txt"
    path.write_text("\n".join(["# command"] + lines) + "\n")

    times = relock_steps.read_times(path)
    assert set(times) == PAIRS
    assert times[(13, 16)] is None
    assert times[(9, 8)] == pytest.approx(9.08e-6)
    assert times[(8, 9)] == pytest.approx(8.09e-6)
    quiet_times = relock_steps.read_times(path, relock_steps.QUIET_TIMES)
    assert list(quiet_times.values()) == pytest.approx([1e-6] * 72)

    # rows are the N relocked from
    rows = [line.split() for line in lines]
    header = rows.index(["from\\to", *map(str, DIVIDES)])
    assert rows[header + 1][:3] == ["8", "-", "8.09"]
    assert rows[header + 6][0] == "13" and rows[header + 6][9] == "none"
    assert "relock_up_worst_us = none (N = 13 to 16, +150 MHz)" in lines
    assert "relock_down_worst_us = 16.15 (N = 16 to 15, -50 MHz)" in lines
    assert "relock_unsettled = 1" in lines
    assert "relock_peak_worst_pct = 8.00 (N = 8 to 16)" in lines
    assert "quiet_table = the same" in lines


def test_garbled_or_missing_grid_raises(tmp_path):
    order = relock_steps.tour(8)
    found = relock_steps.pairs(runs_of(order, 8), 8)
    lines = relock_steps.table_lines(found, calibration(), found, calibration(), 50e6, 50e-6)
    good = "\n".join(lines) + "\n"
    path = tmp_path / "table.txt"

    path.write_text(good.replace("1.00", "1.0x", 1))
    with pytest.raises(ValueError, match="garbled"):
        relock_steps.read_times(path)
    path.write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(ValueError):
        relock_steps.read_times(path)
    path.write_text(good.replace(relock_steps.TIMES, "# times"))
    with pytest.raises(ValueError, match="no grid"):
        relock_steps.read_times(path)
    with pytest.raises(FileNotFoundError):
        relock_steps.read_times(tmp_path / "none.txt")


# the script in the simulator, without random jitter

def test_relocks_up_and_down_in_the_simulator(tmp_path):
    values = logic_loop.typical()
    build_folder = harness.build(tmp_path / "sim")
    case = {"name": "steps", "script": "brefab.relock_steps:steps", "args": {"start": 8, "order": [16, 8]},
            "loop": {"noise": False}}
    result, reason = harness.simulate([case], tmp_path / "run", values, build_folder)["steps"]
    assert reason is None
    up, down = result["runs"]
    assert (up["from"], up["to"], down["from"], down["to"]) == (8, 16, 16, 8)
    for run in (up, down):
        assert 0.5e-6 < run["time_s"] < 20e-6
        assert run["held_before"]
    assert up["peak_pct"] > 1.0
    assert abs(down["peak_pct"]) < 1.0
    assert set(result["table"]) == {str(divide) for divide in DIVIDES}


# recorded figures

FIGURES = """\
# python3 -m brefab.model_bench --corner tt, 2026-12-21: model
jitter_hold_ps = 75.3
jitter_tracking_ps = 64.5
pump_trim = 10
note: tracking: the integral path linearised
# an older run kept beside
jitter_hold_ps = 90
"""


def test_figures_of_the_first_section(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text(FIGURES)
    recorded = mode_tables.read_figures(path)
    assert recorded["jitter_hold_ps"] == 75.3
    assert recorded["pump_trim"] == 10
    assert recorded.notes == ["tracking: the integral path linearised"]
    with pytest.raises(ValueError, match="no spur"):
        recorded["spur"]


@pytest.mark.parametrize("text", [
    FIGURES.replace("jitter_tracking_ps = 64.5", "jitter_tracking_ps = 64.5 ps"),
    FIGURES.replace("jitter_tracking_ps = 64.5", "jitter_tracking_ps = n/a"),
    FIGURES.replace("pump_trim = 10", "pump_trim: 10"),
    FIGURES.replace("pump_trim = 10", "jitter_hold_ps = 70"),
    "# a header alone\n",
    "",
])
def test_garbled_figures_raise(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        mode_tables.read_figures(path)


def test_missing_figures_file_raises(tmp_path):
    with pytest.raises(ValueError, match="missing.txt"):
        mode_tables.read_figures(tmp_path / "missing.txt")


def recorded_runs(folder, slow_jitter="", tt_jitter=True):
    sources = "".join(f"{figure} = 1\n" for _, figure in mode_tables.SOURCES)
    jitter = "jitter_hold_ps = 75.3\njitter_tracking_ps = 64.5\npump_trim = 10\n" if tt_jitter else ""
    texts = {
        "model-extracted-tt/hold-estimate.txt": "# tt\n" + jitter + sources,
        "jitter-tt/extracted.txt": "# tt\njitter_hold_ps = 81.2\njitter_tracking_ps = 68.8\npump_trim = 8\n" + sources,
        "jitter-tt/figures.txt": "# tt\njitter_hold_ps = 84.9\njitter_tracking_ps = 72.1\n" + sources,
        "model-extracted-slow/hold-estimate.txt": "# slow\nrelock_up_us = 5.22\n" + slow_jitter,
        "model-extracted-fast/hold-estimate.txt": "# fast\nrelock_up_us = 1.62\n",
    }
    for corner, hold in (("tt", -43.2), ("slow", -45.1), ("fast", -41.0)):
        texts[f"pump-{corner}/figures.txt"] = f"# {corner}\npump.spur_hold_dbc = {hold}\npump.spur_tracking_dbc = -55\n"
    for name, text in texts.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)


def test_mode_table_from_recorded_runs(tmp_path):
    recorded_runs(tmp_path)
    jitter = mode_tables.jitter_rows(tmp_path)
    spur = mode_tables.spur_rows(tmp_path)
    by_run = {row.recorded.path.relative_to(tmp_path).as_posix(): row for row in jitter}
    assert (by_run["model-extracted-tt/hold-estimate.txt"].hold, by_run["model-extracted-tt/hold-estimate.txt"].tracking) \
        == (75.3, 64.5)
    assert by_run["model-extracted-tt/hold-estimate.txt"].label == "extracted, trim 10"
    assert by_run["jitter-tt/figures.txt"].label == "schematic"
    assert by_run["model-extracted-slow/hold-estimate.txt"].hold is None
    assert [(row.corner, row.hold) for row in spur] == [("tt", -43.2), ("slow", -45.1), ("fast", -41.0)]

    lines = mode_tables.table_lines(jitter, spur, tmp_path)
    assert any(line.startswith("slow") and line.endswith("not computed") for line in lines)
    assert any("at tt only" in line for line in lines)
    assert any(line.split()[:3] == ["tt", "-43.2", "-55.0"] for line in lines)
    output = tmp_path / "modes.png"
    mode_tables.plot(jitter, spur, output, "test")
    assert output.stat().st_size > 1000


def test_jitter_missing_at_tt_or_half_given_raises(tmp_path):
    recorded_runs(tmp_path, tt_jitter=False)
    with pytest.raises(ValueError, match="jitter_hold_ps"):
        mode_tables.jitter_rows(tmp_path)
    recorded_runs(tmp_path, slow_jitter="jitter_hold_ps = 70\n")
    with pytest.raises(ValueError, match="jitter_tracking_ps"):
        mode_tables.jitter_rows(tmp_path)


def test_missing_spur_run_raises(tmp_path):
    recorded_runs(tmp_path)
    (tmp_path / "pump-fast/figures.txt").unlink()
    with pytest.raises(ValueError, match="pump-fast"):
        mode_tables.spur_rows(tmp_path)
