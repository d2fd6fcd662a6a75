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
    assert [first for _, first, _, _ in plan] == [0, 8, 16, 24]
    name, first, tmax, segments = plan[1]
    assert name == "tune_c0_b8"
    start, stop = segments[0]
    assert start == 0 and stop == pytest.approx(12e-9 + 7.5 / (0.97 * flat_guess(8, 0)))
    start, stop = segments[3]
    assert stop - start == pytest.approx(4.5 / (0.97 * flat_guess(11, 0)))
    assert segments[-1][1] == pytest.approx(sum(b - a for a, b in segments))
    assert tmax == pytest.approx(1 / (50 * 1.05 * flat_guess(8, 0)))


def test_sweep_plan_stretches_low_vp_and_shortens_the_step_at_high_vp():
    _, _, tmax, segments = ring_bench.sweep_plan(flat_guess, 128, -0.3, "_m300")[0]
    start, stop = segments[1]
    assert stop - start == pytest.approx(4.5 / (0.97 * 0.88 * flat_guess(1, 128)))
    assert tmax == pytest.approx(1 / (50 * 1.05 * flat_guess(0, 128)))
    name, _, tmax, _ = ring_bench.sweep_plan(flat_guess, 128, 0.3, "_p300")[0]
    assert name == "tune_c128_b0_p300"
    assert tmax == pytest.approx(1 / (50 * 1.05 * 1.12 * flat_guess(0, 128)))


def test_band_levels_step_each_bit_at_its_segment():
    segments = [(0, 10e-9), (10e-9, 12e-9), (12e-9, 14e-9)]
    levels = ring_bench.band_levels(8, segments)
    # bands 8, 9, 10: bit 0 rises at 10 ns and falls at 12 ns, bit 1 rises at 12 ns, bit 3 stays high
    assert levels[0] == [(0.0, 0), (10e-9, 0), (10e-9 + 20e-12, 1), (12e-9, 1), (12e-9 + 20e-12, 0),
                         (15e-9, 0)]
    assert levels[1] == [(0.0, 0), (12e-9, 0), (12e-9 + 20e-12, 1), (15e-9, 1)]
    assert levels[3] == [(0.0, 1), (15e-9, 1)]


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
