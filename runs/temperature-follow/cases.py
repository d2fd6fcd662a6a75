"""Generator of before.txt and after.txt in this folder: chosen cases of the logic bench, and the unit
bench's lines for the DAC-end and neighbour-hop cases, run on the RTL of a git revision or of the working
tree.

    python3 runs/temperature-follow/cases.py REVISION OUT [CASE ...]

REVISION is a commit, or 'tree' for rtl/ as it stands. Each case runs in an Icarus simulation of its own
under cocotb around the loop model with the typical parameters (tests/cases/typical_params.json).
"""

import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from brefab import harness, logic_bench, logic_loop  # noqa: E402
from tests.rtl_copy import rtl_at  # noqa: E402

CASES = ("heated_hold_n8", "cooled_hold_n8", "heated_relock_n16", "cooled_relock_n16")
UNIT_LINES = ("case dac_end", "dac_end_loss", "case neighbour_hop", "neighbour_hop_step", "FAIL", "failures =")


def sources(revision, folder):
    """rtl/*.sv of revision written into folder, or rtl/ itself for 'tree'."""
    return logic_bench.rtl_sources() if revision == "tree" else rtl_at(revision, folder)


def main():
    revision, out, *names = sys.argv[1:]
    names = names or list(CASES)
    work = ROOT / "build" / "temperature-follow" / revision
    rtl = sources(revision, work / "rtl")
    values = logic_loop.typical()
    listed = [case for case, _ in logic_loop.cases(values) if case["name"] in names]
    build = harness.build(work / "sim", rtl)
    outcomes = harness.simulate_groups([[case] for case in listed], work / "cases", values, build)
    lines = [f"# logic-bench cases and unit-bench lines on the RTL of {revision}, "
             f"{datetime.date.today().isoformat()}, by runs/temperature-follow/cases.py",
             "# model with typical parameters; the ring scaled by logic_cases.RING_FACTORS over the die's move"]
    for name in names:
        result, error = outcomes[name]
        if result is not None:
            result = {key: value for key, value in result.items() if key != "table"}
        lines.append(f"{name} {json.dumps(result if result is not None else {'error': error})}")
    try:
        log = logic_bench.simulate(ROOT / "tests" / "cases" / "logic_units_tb.sv", "logic_units_tb", work / "units", rtl)
        lines += [f"units: {line}" for line in log.splitlines() if line.startswith(UNIT_LINES)]
    except logic_bench.BenchError as error:
        lines.append(f"units: did not run: {str(error).splitlines()[0]}")
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
