import re
import shutil
import subprocess

import pytest

from brefab import logic_bench
from brefab.logic_bench import BenchError, parse_units_log
from tests.rtl_copy import patched_sources

BENCH = logic_bench.ROOT / "tests" / "cases" / "logic_units_tb.sv"


def test_unit_bench_passes(tmp_path):
    failures, cases, messages = logic_bench.unit_failures(tmp_path)
    assert messages == []
    assert failures == 0
    assert cases >= 43


def test_regear_never_declares_loss_of_lock(tmp_path):
    log = logic_bench.simulate(BENCH, "logic_units_tb", tmp_path)
    assert "regear_loss_of_lock = 0" in log


def test_unit_log_without_counts_fails():
    with pytest.raises(BenchError):
        parse_units_log("case gear_ladder_count\nFAIL something\n")


def test_unit_log_with_hidden_failure_fails():
    with pytest.raises(BenchError):
        parse_units_log("FAIL one\ncases = 3\nfailures = 0\n")


def test_unit_log_counts():
    failures, cases, messages = parse_units_log("case a\nFAIL one (t = 5)\ncases = 2\nfailures = 1\n")
    assert (failures, cases, messages) == (1, 2, ["FAIL one (t = 5)"])


def test_slow_corner_strand_locks_in_time(tmp_path):
    log = logic_bench.simulate(BENCH, "logic_units_tb", tmp_path)
    lock = int(re.search(r"^strand_lock_cycle = (-?\d+)$", log, re.M).group(1))
    hold = int(re.search(r"^strand_hold_cycle = (-?\d+)$", log, re.M).group(1))
    assert 40 <= lock < hold < 250


@pytest.mark.parametrize("fault, message", [
    ("freeze_integer_part", "applied most often"),
    ("no_regear", "third flag"),
    ("gear_first_rule", "slow-corner strand locks"),
])
def test_planted_fault_is_caught(tmp_path, fault, message):
    sources = patched_sources(tmp_path, fault)
    log = logic_bench.simulate(BENCH, "logic_units_tb", tmp_path / "run", sources)
    failures, _, messages = parse_units_log(log)
    assert failures > 0
    assert any(message in line for line in messages)


def test_flattened_logic_has_no_combinational_loop(tmp_path):
    # OpenSTA breaks a loop at an arc of its own choosing, so the flow's slack would leave paths out
    assert shutil.which("yosys"), "yosys not found"
    sources = " ".join(str(path) for path in logic_bench.rtl_sources())
    script = f"read_slang --top brefab_ctrl {sources}; hierarchy -top brefab_ctrl; proc; flatten; opt_clean; check -assert"
    ran = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (tmp_path / "check.log").write_text(log)
    assert "logic loop" not in log, log[:3000]
    assert ran.returncode == 0, log[-3000:]
