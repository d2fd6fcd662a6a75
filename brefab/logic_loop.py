"""Logic bench around the loop model: the RTL's cases in Icarus under cocotb, with typical parameters."""

import json
import resource
from pathlib import Path

from brefab import harness, logic_bench, model

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "typical_params.json"
FOLDER = ROOT / "build" / "logic" / "loop"
SIMULATIONS = 2


def typical(path=TYPICAL):
    """Typical parameters of the model; raises ValueError when missing or garbled."""
    try:
        values = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"typical parameters unreadable: {error}") from error
    if not isinstance(values, dict):
        raise ValueError("typical parameters are not a table")
    values = {key: value for key, value in values.items() if not key.startswith(("_", "report_"))}
    model.Parameters.from_dict(values)
    return values


def at_code(values, band, code=128):
    """A band's measured frequency at one of the measured codes."""
    return values["ring_hz"][band][values["ring_codes"].index(code)]


def strand_params(values, band=2, code=99.6, divide=16):
    """The table scaled so that band's exact lock code at N is code, where the slow corner's settled."""
    frequency = float(model.Parameters.from_dict(values).curves[band](code))
    return harness.scaled(values, divide * values["fref"] / frequency)


def cases(values):
    """Every case, with the cycles it is expected to take for sharing out between simulations."""
    fref = values["fref"]
    fast_end = at_code(values, 0)
    slow_end = at_code(values, 31)

    def case(name, script, cycles, params=None, **args):
        entry = {"name": name, "script": f"brefab.logic_cases:{script}", "args": args}
        if params is not None:
            entry["params"] = params
        return entry, cycles

    # the ends of the band range: band 0 or 31 just beyond the end frequency, 3% short of it (which
    # band search must still accept), and 5 and 9% short of it (which it must refuse)
    return [
        case("calibration_n8", "calibration", 17000, divide=8),
        case("calibration_n16", "calibration", 17000, divide=16),
        case("search_fast_end", "calibration", 17000, harness.scaled(values, 1.01 * 16 * fref / fast_end),
             divide=16),
        case("search_slow_end", "calibration", 17000, harness.scaled(values, 0.99 * 8 * fref / slow_end),
             divide=8),
        case("fast_end_3pct", "calibration", 17000, harness.scaled(values, 16 * fref / 1.03 / fast_end),
             divide=16),
        case("slow_end_3pct", "calibration", 17000, harness.scaled(values, 1.03 * 8 * fref / slow_end),
             divide=8),
        case("bands_scaled_085", "calibration", 17000, harness.scaled(values, 0.85), divide=16),
        case("bands_scaled_120", "calibration", 17000, harness.scaled(values, 1.20), divide=8),
        case("unreachable_fast", "unreachable", 17000, harness.scaled(values, 16 * fref / 1.05 / fast_end),
             divide=16),
        case("unreachable_slow", "unreachable", 6000, harness.scaled(values, 1.09 * 8 * fref / slow_end),
             divide=8),
        case("relock", "relocks", 19000),
        case("band_hop", "hop", 22000),
        case("no_search_after_ready", "no_search", 25000),
        case("hold", "hold", 11000),
        case("reengage", "reengage", 3000),
        case("slow_strand", "strand", 400, strand_params(values)),
        case("loss_of_lock", "lose_lock", 1000),
        # TABLE made at one end of the temperature range, the die then moved to the other
        case("heated_hold_n8", "temperature_hold", 47000, divide=8, start=-40, end=125),
        case("cooled_hold_n8", "temperature_hold", 47000, divide=8, start=125, end=-40),
        case("heated_relock_n16", "temperature_relock", 52000, divide=16, other=8, start=-40, end=125),
        case("cooled_relock_n16", "temperature_relock", 52000, divide=16, other=8, start=125, end=-40),
    ]


def share(listed, count=SIMULATIONS):
    """Cases split into count simulations of about equal length, longest first."""
    groups = [[] for _ in range(count)]
    loads = [0] * count
    for case, cycles in sorted(listed, key=lambda item: -item[1]):
        lightest = loads.index(min(loads))
        groups[lightest].append(case)
        loads[lightest] += cycles
    return [group for group in groups if group]


def run(values=None, folder=FOLDER, sources=None):
    """Outcome of every case by name: (result, None) or (None, reason)."""
    values = typical() if values is None else values
    folder = Path(folder)
    build_folder = harness.build(folder / "sim", sources)
    return harness.simulate_groups(share(cases(values)), folder, values, build_folder)


def misses(outcomes):
    """Reason for every case that failed, by name."""
    found = {}
    for name, (result, error) in outcomes.items():
        if error is not None:
            found[name] = error
            continue
        listed = result.get("misses")
        if not isinstance(listed, list):
            found[name] = "result lists no misses"
        elif listed:
            found[name] = "; ".join(str(item) for item in listed)
    return found


def main():
    broken = False
    try:
        count, values = logic_bench.reset_unknowns()
        for name, unknown in values.items():
            if unknown:
                print(f"unknown output bits in {name}: {unknown}")
        print(f"reset_unknowns = {count}")
    except logic_bench.BenchError as error:
        print(f"error: reset test: {error}")
        broken = True

    try:
        outcomes = run()
    except (ValueError, harness.HarnessError, RuntimeError) as error:
        print(f"error: {error}")
        return 1
    failed = misses(outcomes)
    for name, reason in failed.items():
        print(f"miss {name}: {reason}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(outcomes)}")
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 1 if broken else 0
