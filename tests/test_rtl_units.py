import pytest

from brefab import logic_bench
from brefab.logic_bench import BenchError, parse_units_log

BENCH = logic_bench.ROOT / "tests" / "cases" / "logic_units_tb.sv"


def patched_rtl(folder, name, old, new):
    sources = []
    for path in logic_bench.rtl_sources():
        text = path.read_text()
        if path.name == name:
            assert old in text
            text = text.replace(old, new)
        copy = folder / path.name
        copy.write_text(text)
        sources.append(copy)
    return sources


def test_unit_bench_passes(tmp_path):
    failures, cases, messages = logic_bench.unit_failures(tmp_path)
    assert messages == []
    assert failures == 0
    assert cases >= 14


def test_regear_never_declares_loss_of_lock(tmp_path):
    log = logic_bench.simulate(BENCH, "logic_units_tb", tmp_path)
    assert "regear_loss_of_lock = 0" in log


def test_freeze_on_integer_part_is_caught(tmp_path):
    # freezing on the integer part of the accumulator instead of the block mean
    sources = patched_rtl(
        tmp_path, "integrator.sv",
        "accumulator <= {frozen_code, 8'h00};",
        "accumulator <= {accumulator[15:8], 8'h00};",
    )
    log = logic_bench.simulate(BENCH, "logic_units_tb", tmp_path / "run", sources)
    failures, _, messages = parse_units_log(log)
    assert failures > 0
    assert any("block mean" in message for message in messages)


def test_missing_regear_is_caught(tmp_path):
    # only loss of lock returns to the 1/4 gear
    sources = patched_rtl(
        tmp_path, "lock_detect.sv",
        "(flag_run == 3'd2 || flag_run == 3'd7)",
        "(flag_run == 3'd7)",
    )
    log = logic_bench.simulate(BENCH, "logic_units_tb", tmp_path / "run", sources)
    failures, _, messages = parse_units_log(log)
    assert any("third flag" in message for message in messages)


def test_unit_log_without_counts_fails():
    with pytest.raises(BenchError):
        parse_units_log("case gear_ladder_count\nFAIL something\n")


def test_unit_log_with_hidden_failure_fails():
    with pytest.raises(BenchError):
        parse_units_log("FAIL one\ncases = 3\nfailures = 0\n")


def test_unit_log_counts():
    failures, cases, messages = parse_units_log("case a\nFAIL one (t = 5)\ncases = 2\nfailures = 1\n")
    assert (failures, cases, messages) == (1, 2, ["FAIL one (t = 5)"])


def test_freeze_on_a_block_begun_before_lock_is_caught(tmp_path):
    # the block average runs from the start of the finest gear instead of from lock
    sources = patched_rtl(
        tmp_path, "integrator.sv",
        "assign averaging = run && locked && (gear == GEAR_FINE);",
        "assign averaging = run && (gear == GEAR_FINE);",
    )
    log = logic_bench.simulate(BENCH, "logic_units_tb", tmp_path / "run", sources)
    failures, _, messages = parse_units_log(log)
    assert any("mean of the 32 locked cycles" in message for message in messages)
