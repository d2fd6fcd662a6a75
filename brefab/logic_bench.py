"""Icarus benches of the logic in rtl/."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "logic"

OUTPUTS = (
    "band", "code", "trim", "p", "ext", "reload", "cp_en", "wtrim", "oe",
    "ready", "locked", "mode", "loss_of_lock", "cal_done", "cal_fail", "rdata",
)


class BenchError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {RTL}")
    return sources


def simulate(bench, top, folder, sources=None):
    """Compile bench with the RTL in Icarus and return what vvp printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    files = [str(bench)] + [str(path) for path in (sources or rtl_sources())]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", top] + files,
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stderr)
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError("vvp failed:\n" + log)
    return log


def unknown_bits(bits):
    """Number of x or z digits in a binary value as $display prints it."""
    if not bits or not re.fullmatch(r"[01xzXZ]+", bits):
        raise BenchError(f"not a binary value: {bits!r}")
    return sum(1 for digit in bits if digit in "xzXZ")


def parse_reset_log(log):
    """Unknown bits of each output and of the planted copy, from the reset bench's log."""
    values = {}
    planted = None
    finished = False
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "output":
            values[words[1]] = unknown_bits(words[2])
        elif len(words) == 3 and words[0] == "planted":
            planted = unknown_bits(words[2])
        elif words == ["done"]:
            finished = True
    missing = [name for name in OUTPUTS if name not in values]
    if missing or planted is None or not finished:
        raise BenchError(f"reset log incomplete (missing {missing or 'planted copy or end'})")
    return values, planted


def reset_unknowns(folder=BUILD / "reset"):
    """Output bits unknown after reset; fails when the planted unknown goes uncounted."""
    log = simulate(ROOT / "benches" / "logic_reset_tb.sv", "logic_reset_tb", folder)
    values, planted = parse_reset_log(log)
    if planted != 1:
        raise BenchError(f"planted unknown counted as {planted}, expected 1")
    return sum(values.values()), values


def parse_units_log(log):
    """Failures, cases and failure lines from the unit bench's log."""
    failures = re.search(r"^failures = (\d+)$", log, re.M)
    cases = re.search(r"^cases = (\d+)$", log, re.M)
    if not failures or not cases:
        raise BenchError("unit bench log has no failure or case count")
    messages = [line for line in log.splitlines() if line.startswith("FAIL ")]
    if len(messages) != int(failures.group(1)):
        raise BenchError("unit bench failure count disagrees with its failure lines")
    return int(failures.group(1)), int(cases.group(1)), messages


def unit_failures(folder=BUILD / "units"):
    """Run the self-checking unit bench of the logic blocks, calibration and registers."""
    log = simulate(ROOT / "tests" / "cases" / "logic_units_tb.sv", "logic_units_tb", folder)
    return parse_units_log(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["reset", "units", "logic"])
    args = parser.parse_args(argv)

    # the cases around the loop model, with the reset test
    if args.mode == "logic":
        from brefab import logic_loop

        return logic_loop.main()

    try:
        if args.mode == "reset":
            count, values = reset_unknowns()
            for name, unknown in values.items():
                if unknown:
                    print(f"unknown output bits in {name}: {unknown}")
            print(f"reset_unknowns = {count}")
        elif args.mode == "units":
            failures, cases, messages = unit_failures()
            for message in messages:
                print(message)
            print(f"unit_cases = {cases}")
            print(f"unit_failures = {failures}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
