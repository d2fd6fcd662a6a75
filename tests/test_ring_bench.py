import gdstk
import pytest

from brefab import ring_bench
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
