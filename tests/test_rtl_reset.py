import pytest

from brefab import logic_bench
from brefab.logic_bench import BenchError, parse_reset_log, unknown_bits
from tests.rtl_copy import patched_sources


def test_no_output_unknown_after_reset(tmp_path):
    count, values = logic_bench.reset_unknowns(tmp_path)
    assert set(values) == set(logic_bench.OUTPUTS)
    assert count == 0


def test_planted_unknown_is_counted(tmp_path):
    log = logic_bench.simulate(logic_bench.ROOT / "benches" / "logic_reset_tb.sv", "logic_reset_tb", tmp_path)
    values, planted = parse_reset_log(log)
    assert planted == 1
    assert sum(values.values()) == 0


def test_unreset_register_is_caught(tmp_path):
    sources = patched_sources(tmp_path, "trim_without_reset")
    log = logic_bench.simulate(
        logic_bench.ROOT / "benches" / "logic_reset_tb.sv", "logic_reset_tb", tmp_path / "run", sources,
    )
    values, _ = parse_reset_log(log)
    assert values["trim"] == 4
    assert sum(values.values()) == 4


@pytest.mark.parametrize("bits, expected", [("0000", 0), ("1x0z", 2), ("XXZ", 3), ("1", 0)])
def test_unknown_bits(bits, expected):
    assert unknown_bits(bits) == expected


@pytest.mark.parametrize("bits", ["", "10 1", "102", "0b01"])
def test_garbled_value_fails(bits):
    with pytest.raises(BenchError):
        unknown_bits(bits)


def test_truncated_log_fails():
    log = "output band 10000\noutput code 10000000\n"
    with pytest.raises(BenchError):
        parse_reset_log(log)


def test_log_without_planted_copy_fails():
    lines = [f"output {name} 0" for name in logic_bench.OUTPUTS] + ["done"]
    with pytest.raises(BenchError):
        parse_reset_log("\n".join(lines))
