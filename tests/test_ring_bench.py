import gdstk
import numpy as np
import pytest

from brefab import ring_bench
from brefab.loop import SimulationFailed
from brefab.ring_bench import RingFigureMissing

CODES = (0, 128, 255)


def geometric_table(top=1200e6, step=0.05, span=0.12):
    """Band b at code 128 is top/(1 + step)**b; codes 0 and 255 sit span/2 either side."""
    table = []
    for band in range(32):
        middle = top / (1 + step) ** band
        table.append([middle * (1 - span / 2), middle, middle * (1 + span / 2)])
    return table


def test_coverage_reads_code_128_of_the_end_bands():
    table = geometric_table()
    fmin, fmax = ring_bench.coverage(table, CODES)
    assert fmax == pytest.approx(1200e6)
    assert fmin == pytest.approx(1200e6 / 1.05 ** 31)


def test_overlap_of_geometric_bands():
    # band b spans m(1 -+ 0.06); band b + 1 is m/1.05; shared part over the smaller span
    table = geometric_table()
    overlaps = ring_bench.band_overlaps(table, CODES)
    middle = 1.0
    lower = 1 / 1.05
    shared = lower * 1.06 - middle * 0.94
    expected = 100 * shared / (lower * 0.12)
    assert min(overlaps.values()) == pytest.approx(expected, rel=1e-6)


def test_overlap_counts_only_bands_that_touch_the_range():
    table = geometric_table()
    overlaps = ring_bench.band_overlaps(table, CODES)
    assert 0 not in overlaps
    assert all(table[band][2] >= 400e6 or table[band + 1][2] >= 400e6 for band in overlaps)


def test_gap_between_bands_is_a_negative_overlap():
    table = geometric_table(step=0.2, span=0.1)
    assert min(ring_bench.band_overlaps(table, CODES).values()) < 0


def test_no_band_in_range_raises():
    with pytest.raises(RingFigureMissing):
        ring_bench.band_overlaps(geometric_table(top=300e6), CODES)


def test_band_step():
    steps = ring_bench.band_steps(geometric_table(step=0.07), CODES)
    assert len(steps) == 31
    assert max(steps) == pytest.approx(7.0)


def test_remove_subckt_keeps_the_others():
    text = ".subckt a x\nr1 x 0 1\n.ends\n.subckt ring y\nr2 y 0 1\n.ends ring\n.subckt b z\n.ends"
    kept = ring_bench.remove_subckt(text, "ring")
    assert "r2" not in kept and "r1" in kept and ".subckt b" in kept


def test_remove_subckt_without_end_raises():
    with pytest.raises(RingFigureMissing):
        ring_bench.remove_subckt(".subckt ring y\nr2 y 0 1\n", "ring")


def test_missing_layout_raises(tmp_path):
    with pytest.raises(RingFigureMissing):
        ring_bench.area_um2(tmp_path / "ring.gds")


def test_area_of_a_drawn_box(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("ring")
    cell.add(gdstk.rectangle((0, 0), (20, 5), layer=68, datatype=20))
    library.write_gds(str(tmp_path / "ring.gds"))
    assert ring_bench.area_um2(tmp_path / "ring.gds") == pytest.approx(100.0)


LIBRARY = """\
* kit cells
.subckt cell_a A Y
X0 A Y nfet
.ends
.subckt cell_b A Y
X0 A Y pfet
.ends
"""


def write_library(tmp_path, text=LIBRARY):
    path = tmp_path / "cells.spice"
    path.write_text(text.replace("cell_", "sky130_fd_sc_hd__cell_"))
    return path


def test_kit_cells_keeps_only_the_named_cells(tmp_path):
    library = write_library(tmp_path)
    text = ring_bench.kit_cells(["x1 a y SKY130_FD_SC_HD__CELL_B"], library)
    assert ".subckt sky130_fd_sc_hd__cell_b" in text and "pfet" in text
    assert "cell_a" not in text and "nfet" not in text


def test_kit_cells_missing_cell_raises(tmp_path):
    with pytest.raises(RingFigureMissing):
        ring_bench.kit_cells(["x1 a y sky130_fd_sc_hd__cell_c"], write_library(tmp_path))


def test_kit_cells_unterminated_cell_raises(tmp_path):
    library = write_library(tmp_path, LIBRARY.rsplit(".ends", 1)[0])
    with pytest.raises(RingFigureMissing):
        ring_bench.kit_cells(["sky130_fd_sc_hd__cell_b"], library)


def flat_guess(band, code):
    """1 GHz at band 0 falling 5% a band, 10% higher at code 255."""
    return 1e9 * (1 + 0.1 * code / 255) / 1.05 ** band


def test_sweep_plan_keeps_the_long_first_window():
    plan = ring_bench.sweep_plan(flat_guess, 0)
    assert [chain for _, chain, _, _ in plan] == [list(range(first, first + 8)) for first in (0, 8, 16, 24)]
    name, chain, tmax, segments = plan[1]
    assert name == "tune_c0_b8"
    start, stop = segments[0]
    assert start == 0 and stop == pytest.approx(12e-9 + 7.5 / (0.97 * flat_guess(8, 0)))
    start, stop = segments[3]
    assert stop - start == pytest.approx(4.2 / (0.97 * flat_guess(11, 0)))
    assert segments[-1][1] == pytest.approx(sum(b - a for a, b in segments))
    assert tmax == pytest.approx(1 / (50 * 1.05 * flat_guess(8, 0)))


def test_sweep_plan_stretches_low_vp_and_shortens_the_step_at_high_vp():
    _, _, tmax, segments = ring_bench.sweep_plan(flat_guess, 128, -0.3, "_m300")[0]
    start, stop = segments[1]
    assert stop - start == pytest.approx(4.2 / (0.97 * 0.88 * flat_guess(1, 128)))
    assert tmax == pytest.approx(1 / (50 * 1.05 * flat_guess(0, 128)))
    name, _, tmax, _ = ring_bench.sweep_plan(flat_guess, 128, 0.3, "_p300")[0]
    assert name == "tune_c128_b0_p300"
    assert tmax == pytest.approx(1 / (50 * 1.05 * 1.12 * flat_guess(0, 128)))


def test_sweep_plan_of_some_bands_keeps_each_group_step():
    plan = ring_bench.sweep_plan(flat_guess, 255, bands=[31, 0, 9, 10])
    assert [(name, chain) for name, chain, _, _ in plan] == [
        ("tune_c255_b0", [0]), ("tune_c255_b9", [9, 10]), ("tune_c255_b31", [31])]
    _, _, tmax, segments = plan[2]
    # band 31 alone: the long window from the operating point, on band 24's step
    assert tmax == pytest.approx(1 / (50 * 1.05 * flat_guess(24, 255)))
    assert segments == [(0.0, pytest.approx(12e-9 + 7.5 / (0.97 * flat_guess(31, 255))))]
    assert plan[1][3][1][1] - plan[1][3][1][0] == pytest.approx(4.2 / (0.97 * flat_guess(10, 255)))


def test_band_levels_step_each_bit_at_its_segment():
    segments = [(0, 10e-9), (10e-9, 12e-9), (12e-9, 14e-9)]
    levels = ring_bench.band_levels([8, 9, 10], segments)
    # bands 8, 9, 10: bit 0 rises at 10 ns and falls at 12 ns, bit 1 rises at 12 ns, bit 3 stays high
    assert levels[0] == [(0.0, 0), (10e-9, 0), (10e-9 + 20e-12, 1), (12e-9, 1), (12e-9 + 20e-12, 0),
                         (15e-9, 0)]
    assert levels[1] == [(0.0, 0), (12e-9, 0), (12e-9 + 20e-12, 1), (15e-9, 1)]
    assert levels[3] == [(0.0, 1), (15e-9, 1)]


def test_band_levels_follow_the_chain_not_the_count():
    levels = ring_bench.band_levels([3, 12], [(0, 10e-9), (10e-9, 12e-9)])
    # band 3 is 00011, band 12 is 01100
    assert [points[1:-1] for points in levels] == [[(10e-9, 1), (10e-9 + 20e-12, 0)]] * 2 + [
        [(10e-9, 0), (10e-9 + 20e-12, 1)]] * 2 + [[]]


def test_segment_table_reads_each_band_from_its_own_window():
    first = np.arange(1, 12) * 1e-9
    second = 12e-9 + np.arange(1, 6) * 2e-9
    segments = [(0, 11.5e-9), (11.5e-9, 21.5e-9)]
    found = ring_bench.segment_table(segments, np.concatenate([first, second]))
    assert found == pytest.approx([1e9, 0.5e9])


def test_segment_table_with_too_few_edges_raises():
    edges = np.concatenate([np.arange(1, 12) * 1e-9, [13e-9, 15e-9]])
    with pytest.raises(SimulationFailed):
        ring_bench.segment_table([(0, 11.5e-9), (11.5e-9, 16e-9)], edges)


def test_supply_per_volt_known_answer_and_sign():
    assert ring_bench.supply_per_volt(792e6, 800e6, 808e6) == pytest.approx(0.2)
    assert ring_bench.supply_per_volt(808e6, 800e6, 792e6) == pytest.approx(-0.2)


def test_supply_per_volt_without_frequency_raises():
    with pytest.raises(RingFigureMissing):
        ring_bench.supply_per_volt(0.0, 800e6, 808e6)


def test_kp_per_volt_known_answer():
    kp = ring_bench.kp_per_volt([900e6, 450e6], [1e9, 500e6], [1.12e9, 560e6])
    assert kp == pytest.approx([0.22 / 0.6, 0.11 / 0.6 * 2])
    assert min(kp) == pytest.approx(0.22 / 0.6) and max(kp) == pytest.approx(0.22 / 0.6)


def test_kp_per_volt_picks_each_band_in_either_order():
    kp = ring_bench.kp_per_volt([900e6, 480e6], [1e9, 500e6], [1.2e9, 520e6])
    assert kp == pytest.approx([0.5, 0.4 / 3])
    assert ring_bench.kp_per_volt([480e6, 900e6], [500e6, 1e9], [520e6, 1.2e9]) == pytest.approx([0.4 / 3, 0.5])


def test_kp_per_volt_with_missing_band_raises():
    with pytest.raises(RingFigureMissing):
        ring_bench.kp_per_volt([900e6], [1e9, 500e6], [1.1e9, 550e6])


def test_sweep_bands_of_the_figures():
    # flat_guess puts bands 4 to 21 within 3% of 400 to 800 MHz: codes 0 and 255 run from band 0 to 22
    wanted = ring_bench.sweep_bands(flat_guess)
    assert wanted[(128, 0.0)] == list(range(32))
    assert wanted[(0, 0.0)] == wanted[(255, 0.0)] == list(range(23))
    assert wanted[(128, -0.3)] == wanted[(128, 0.3)] == [0, 31]
    assert all(bands == list(range(32)) for bands in ring_bench.sweep_bands(flat_guess, curves=True).values())


def test_sweep_bands_start_at_a_group_and_keep_band_0_at_code_255():
    # twice as fast: bands 19 to 31 near the range, so from band 16, the first of band 18's group
    wanted = ring_bench.sweep_bands(lambda band, code: 2 * flat_guess(band, code))
    assert wanted[(0, 0.0)] == list(range(16, 32))
    assert wanted[(255, 0.0)] == [0] + list(range(16, 32))


def test_sweep_bands_without_a_band_in_range_raises():
    with pytest.raises(RingFigureMissing):
        ring_bench.sweep_bands(lambda band, code: 5e9)


def found_of(table):
    return {(0, 0.0): {band: row[0] for band, row in table.items()},
            (255, 0.0): {band: row[2] for band, row in table.items()}}


def test_unmeasured_near_is_empty_when_the_ends_lie_outside():
    table = geometric_table()
    inside = [band for band in range(32) if table[band][2] >= 400e6 and table[band][0] <= 800e6]
    rows = {band: table[band] for band in range(inside[0] - 1, inside[-1] + 2)}
    assert ring_bench.unmeasured_near(found_of(rows)) == []


def test_unmeasured_near_adds_the_group_before_and_after():
    table = geometric_table()
    rows = {band: table[band] for band in range(10, 14)}
    # band 10 is under 800 MHz at code 0 and band 13 over 400 MHz at code 255
    assert table[10][0] <= 800e6 and table[13][2] >= 400e6
    assert ring_bench.unmeasured_near(found_of(rows)) == list(range(8, 10)) + list(range(8, 16))


def test_unmeasured_near_with_a_gap_or_nothing_raises():
    table = geometric_table()
    with pytest.raises(RingFigureMissing):
        ring_bench.unmeasured_near(found_of({band: table[band] for band in (3, 4, 6)}))
    with pytest.raises(RingFigureMissing):
        ring_bench.unmeasured_near({(0, 0.0): {1: 1e9}, (255, 0.0): {2: 1e9}})


def test_overlap_leaves_out_pairs_with_an_unmeasured_band():
    table = geometric_table()
    full = ring_bench.band_overlaps(table, CODES)
    partial = [list(row) for row in table]
    partial[20][0] = None
    found = ring_bench.band_overlaps(partial, CODES)
    assert 19 not in found and 20 not in found
    assert all(found[band] == pytest.approx(full[band]) for band in found)


def test_write_curves_leaves_out_bands_that_did_not_run(tmp_path):
    curves = {"codes": [0, 128, 255], "ring_hz": [[1e9, 1.1e9, 1.2e9], [None, 1e9, None]],
              "vp_hz": [[0.9e9, 1.2e9], [None, None]]}
    ring_bench.write_curves(curves, tmp_path / "c.txt")
    lines = (tmp_path / "c.txt").read_text().splitlines()[1:]
    assert lines == ["0 0 1e+09", "0 128 1.1e+09", "0 255 1.2e+09", "1 128 1e+09", "vp 0 9e+08 1.2e+09"]


def fake_sweeps(table, calls):
    def sweeps(ctx, guess, wanted, name="ring_tuning"):
        calls.append((name, {key: list(bands) for key, bands in wanted.items()}))
        column = {0: 0, 128: 1, 255: 2}
        return {(code, vdvp): {band: table[band][column[code]] * (1 + 0.1 * vdvp) for band in bands}
                for (code, vdvp), bands in wanted.items()}
    return sweeps


def test_tuning_runs_the_bands_a_short_guess_left_out(monkeypatch):
    table = geometric_table()
    calls = []
    monkeypatch.setattr(ring_bench, "sweeps", fake_sweeps(table, calls))
    # a guess 30% slow puts the range at higher bands than the table does
    found = ring_bench.tuning(None, lambda band, code: 0.7 * table[band][{0: 0, 128: 1, 255: 2}[code]])
    inside = [band for band in range(32) if table[band][2] >= 400e6 and table[band][0] <= 800e6]
    measured = sorted(set(found[(0, 0.0)]) & set(found[(255, 0.0)]))
    assert measured[0] <= inside[0] - 1 and measured[-1] >= inside[-1] + 1
    # bands 0 to 18 first, then the groups of bands 16 to 23 and 24 to 31
    assert [(name, wanted[(0, 0.0)][0], wanted[(0, 0.0)][-1]) for name, wanted in calls] == [
        ("ring_tuning", 0, 18), ("ring_tuning_more0", 16, 23), ("ring_tuning_more1", 24, 31)]
    assert ring_bench.unmeasured_near(found) == []


def test_tuning_with_curves_runs_every_band_in_one_deck(monkeypatch):
    calls = []
    monkeypatch.setattr(ring_bench, "sweeps", fake_sweeps(geometric_table(), calls))
    found = ring_bench.tuning(None, flat_guess, curves=True)
    assert len(calls) == 1 and all(sorted(values) == list(range(32)) for values in found.values())
