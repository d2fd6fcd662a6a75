import re
import shutil
import subprocess

import pytest

from brefab import logic_bench
from brefab.logic_bench import BenchError
from tests.rtl_copy import rtl_at

ROOT = logic_bench.ROOT
BENCH = ROOT / "tests" / "cases" / "integrator_sequences_tb.sv"
DECISIONS = ROOT / "tests" / "cases" / "settling_fast_decisions.txt"
TOP = "integrator_sequences_tb"
PINS = ROOT / "tests" / "cases" / "integrator_pins.sv"
VDD = 1.8

# the RTL of CI run ci-2026-12-21b, and the rounding function of cfc4ca4 (the RTL of e27a031)
BEFORE = ("e27b323", "cfc4ca4")
SECTIONS = ("unit", "replay", "hop")
RECORDED = ("mode", "locked", "loss", "gear", "code", "accumulator", "cp_en")


def parse_sequences(log):
    """Rows of integers of each section of the bench's log, by section."""
    rows = {section: [] for section in SECTIONS}
    finished = False
    for line in log.splitlines():
        words = line.split()
        if not words or "$finish called" in line:
            continue
        if words == ["done"]:
            finished = True
        elif words[0] in rows and len(words) > 2:
            try:
                rows[words[0]].append(tuple(int(word) for word in words[1:]))
            except ValueError:
                raise BenchError(f"unreadable sequence line: {line!r}") from None
        else:
            raise BenchError(f"unreadable sequence line: {line!r}")
    if not finished or not all(rows.values()):
        raise BenchError("sequence log incomplete")
    return rows


def parse_decisions(text):
    """Preset and per-cycle rows (cycle, late, early, lag, then the recorded outputs) of a
    settling run's decisions."""
    preset = None
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "preset" and len(words) == 5:
            preset = tuple(int(word) for word in words[1:])
        elif len(words) == 4 + len(RECORDED):
            rows.append(tuple(int(word) if word not in ("x", "z") else None for word in words))
        else:
            raise BenchError(f"unreadable decision line: {line!r}")
    if preset is None or not rows or [row[0] for row in rows] != list(range(len(rows))):
        raise BenchError("decisions without a preset or with cycles missing")
    return preset, rows


def first_difference(before, after):
    """Index of the first row that differs, or None."""
    for index, (old, new) in enumerate(zip(before, after)):
        if old != new:
            return index
    return None if len(before) == len(after) else min(len(before), len(after))


def run_sequences(folder, sources=None):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECISIONS, folder / "decisions.txt")
    return parse_sequences(logic_bench.simulate(BENCH, TOP, folder, sources))


@pytest.fixture(scope="module")
def sequences(tmp_path_factory):
    base = tmp_path_factory.mktemp("sequences")
    found = {"present": run_sequences(base / "present")}
    for revision in BEFORE:
        found[revision] = run_sequences(base / revision, rtl_at(revision))
    return found


def test_parse_sequences_known():
    rows = parse_sequences("unit 1 0 1 0\nreplay 4 2 146\nhop 0 1 79\ndone\nx.sv:9: $finish called at 5 (1ps)\n")
    assert rows == {"unit": [(1, 0, 1, 0)], "replay": [(4, 2, 146)], "hop": [(0, 1, 79)]}


@pytest.mark.parametrize("log", [
    "unit 1 0 1 0\nreplay 4 2 146\nhop 0 1 79\n",
    "unit 1 0 1 0\nhop 0 1 79\ndone\n",
    "unit 1 0 x 0\nreplay 4 2 146\nhop 0 1 79\ndone\n",
    "unit 1 0 1 0\nreplay 4 2 146\nhop 0 1 79\nVCD warning\ndone\n",
])
def test_parse_sequences_incomplete_or_garbled_fails(log):
    with pytest.raises(BenchError):
        parse_sequences(log)


def test_parse_decisions_known_and_garbled():
    preset, rows = parse_decisions("# run\npreset 6 37408 2070 16\n0 0 0 0 x x x x x x x\n1 1 0 1 0 0 0 0 128 32768 0\n")
    assert preset == (6, 37408, 2070, 16)
    assert rows[0][4] is None and rows[1] == (1, 1, 0, 1, 0, 0, 0, 0, 128, 32768, 0)
    with pytest.raises(BenchError):
        parse_decisions("preset 6 37408 2070 16\n0 0 0 0 1 0 0 0 128 32768 0\n2 0 0 0 1 0 0 0 128 32768 0\n")
    with pytest.raises(BenchError):
        parse_decisions("0 0 0 0 1 0 0 0 128 32768 0\n")
    with pytest.raises(BenchError):
        parse_decisions("preset 6 37408 2070 16\n0 0 0 0 1 0\n")


def test_first_difference():
    assert first_difference([(1,), (2,), (3,)], [(1,), (2,), (3,)]) is None
    assert first_difference([(1,), (2,), (3,)], [(1,), (5,), (3,)]) == 1
    assert first_difference([(1,), (5,), (3,)], [(1,), (2,), (3,)]) == 1
    assert first_difference([(1,), (2,)], [(1,), (2,), (3,)]) == 2


def test_unit_sequences_walk_the_ladder(sequences):
    rows = sequences["present"]["unit"]
    load, load_gear, regear, jump, freeze, code, gear = 4, 6, 7, 9, 10, 12, 13
    assert {row[gear] for row in rows} == {0, 1, 2, 3, 4}
    assert any(row[load] and row[load_gear] == 7 for row in rows), "a load beyond the finest gear"
    assert sum(row[load] and row[load_gear] == 1 for row in rows) >= 5, "band hop loads in the 1/4 gear"
    assert any(row[regear] and row[jump] == 3 for row in rows), "a three-flag return"
    assert any(row[regear] and row[jump] == 2 for row in rows), "a re-engage after hold"
    assert any(row[freeze] for row in rows), "a freeze into hold"
    assert any(row[0] == later[0] and later[gear] == row[gear] - 1 and not row[load] and not row[regear]
               for row, later in zip(rows, rows[1:])), "a gear step up"
    assert {0, 255} <= {row[code] for row in rows}


def test_replay_reproduces_the_settling_run(sequences):
    preset, recorded = parse_decisions(DECISIONS.read_text())
    replayed = sequences["present"]["replay"]
    assert len(replayed) == len(recorded)
    compared = 0
    for logged, row in zip(recorded, replayed):
        assert row[0] == logged[0] and row[7:10] == logged[1:4]
        if None not in logged[4:]:
            assert row[1:7] + row[10:11] == logged[4:], f"cycle {logged[0]}"
            compared += 1
    assert compared >= len(recorded) - 2
    assert {row[4] for row in replayed} >= {0, 1, 2, 3, 4} and any(row[1] == 2 for row in replayed)
    assert {row[11] for row in replayed[16:]} == {preset[0]}


@pytest.mark.parametrize("revision", BEFORE)
@pytest.mark.parametrize("section", ["unit", "replay"])
def test_integrator_sequences_equal_before(sequences, revision, section):
    before, after = sequences[revision][section], sequences["present"][section]
    index = first_difference(before, after)
    assert index is None, f"{revision} departs at {before[index] if index < len(before) else 'its end'}"


@pytest.mark.parametrize("revision", BEFORE)
def test_band_hop_departs_by_a_decision_and_five_held_cycles(sequences, revision):
    # the older logic applies the hop on the cycle after it is seen. The present logic stalls the
    # integrator only from the registered hop stage, so it takes that cycle's decision, holds the
    # accumulator for five cycles while the pair, its codes, the differences, the product and the sum
    # are registered, and applies the hop at the sixth with the same band and gear and the value that
    # keeps the frequency of the stepped code
    before, after = sequences[revision]["hop"], sequences["present"]["hop"]
    index = first_difference(before, after)
    assert index is not None and index > 0
    band, code, gear, accumulator = 1, 2, 3, 4
    assert before[index][band] != before[index - 1][band]
    assert after[index][band] == after[index + 5][band] == after[index - 1][band]
    step = after[index][accumulator] - after[index - 1][accumulator]
    assert abs(step) == 256 >> 2 * after[index - 1][gear]
    assert len({after[index + held][accumulator] for held in range(6)}) == 1
    hopped = after[index + 6]
    assert hopped[band] == before[index][band] and hopped[gear] == before[index][gear] == 1
    assert abs(hopped[accumulator] - before[index][accumulator] - step) <= 0.2 * abs(step) + 1


def pins_deck():
    """The integrator's code pins through the loop bench's bridges, read before the first clock
    edge at 10 ns and after it."""
    digital = " ".join(f"c{bit}_d" for bit in range(8))
    analog = " ".join(f"c{bit}" for bit in range(8))
    reads = [f"meas tran {when}{bit} find v(c{bit}) at={at}" for when, at in (("before", "5n"), ("after", "15n"))
             for bit in range(8)]
    return "\n".join([
        "integrator code pins before and after the first clock edge",
        f"vclk clk 0 pulse(0 {VDD} 10n 100p 100p 9.9n 20n)",
        f".model to_logic adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p)",
        f".model to_pins dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=1e-15 "
        "t_rise=100p t_fall=100p)",
        '.model pins d_cosim simulation="ivlng" sim_args=["integrator_pins.vvp"]',
        "aclk [clk] [clk_d] to_logic",
        f"apins [clk_d] [{digital}] pins",
        f"aout [{digital}] [{analog}] to_pins",
        ".control",
        "set num_threads=1",
        "tran 10p 16n",
        *reads,
        ".endc",
        ".end",
        "",
    ])


def parse_pins(log):
    """Pin voltages (before, after) of code bits 0 to 7 from the pin deck's log."""
    found = {(when, int(bit)): float(value)
             for when, bit, value in re.findall(r"^(before|after)(\d)\s*=\s*(\S+)", log, re.M)}
    if len(found) != 16:
        raise BenchError(f"pin deck read {len(found)} of 16 pins")
    return [found["before", bit] for bit in range(8)], [found["after", bit] for bit in range(8)]


def code_pins(folder, sources):
    """Code pins of the integrator under d_cosim before and after its first clock edge."""
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "integrator_pins.vvp", "-s", "integrator_pins",
                               str(PINS), *map(str, sources)], cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stderr)
    (folder / "pins.sp").write_text(pins_deck())
    ran = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / "pins.log").write_text(log)
    if ran.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise BenchError("ngspice failed:\n" + log[-2000:])
    return parse_pins(log)


def test_parse_pins_known_and_incomplete():
    log = "".join(f"before{bit} = 9.000000e-01\nafter{bit} = {1.8 if bit == 7 else 0}\n" for bit in range(8))
    before, after = parse_pins(log)
    assert before == [0.9] * 8 and after == [0.0] * 7 + [1.8]
    with pytest.raises(BenchError):
        parse_pins(log.replace("before3", "before"))
    with pytest.raises(BenchError):
        parse_pins("")


def test_code_pins_before_the_first_edge(tmp_path):
    # the present code pins start low, as e27b323's did; cfc4ca4's rounding function left them
    # at the unknown level until the first edge, which moved the settling runs from there on
    expected_after = [0.0] * 7 + [VDD]
    for revision in ("present", *BEFORE):
        sources = logic_bench.rtl_sources() if revision == "present" else rtl_at(revision)
        before, after = code_pins(tmp_path / revision, sources)
        assert after == pytest.approx(expected_after, abs=0.01), revision
        if revision == "cfc4ca4":
            assert before == pytest.approx([VDD / 2] * 8, abs=0.01)
        else:
            assert before == pytest.approx([0.0] * 8, abs=0.01), revision
