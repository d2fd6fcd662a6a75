"""Offset bench: the fb delay at which each sampler of the bang-bang detector flips, in one mismatch sample."""

import argparse
import math
import os
import subprocess

from brefab import bench, corners, deck, measure as waves, raw
from brefab.loop import SimulationFailed
from brefab.params import FATAL, PROBE, SAMPLERS

SPAN = 256e-12
STEPS = 10
EDGE = 0.3e-9
RISE = 50e-12
STOP = 1.35e-9
TMAX = 4e-12
WTRIM = 1
TIMEOUT = 600
DONE = "offset_done"


class OffsetError(SimulationFailed):
    """A flip that the search did not find, or a run whose output can't be read."""


# search

def bisect(decide, low, high, steps, low_state):
    """Flip of a one-step function between low and high, by a fixed count of halvings.

    decide(x) gives 0 or 1; low_state is the state below the flip. Both ends are decided first, and ends
    that agree (no flip in the span, or the state reversed) raise. Returns the midpoint of the last bracket.
    """
    if not (steps >= 1 and high > low):
        raise OffsetError(f"search from {low:g} to {high:g} in {steps} steps")
    if decide(low) != low_state:
        raise OffsetError(f"state {1 - low_state} at the early end {low:g}, {low_state} expected")
    if decide(high) == low_state:
        raise OffsetError(f"no flip between {low:g} and {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle) == low_state:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def probes(log):
    """{sampler: [(delay, state), ...]} from the "probe NAME DELAY STATE" lines of a deck's search."""
    found = {}
    for line in log.splitlines():
        match = PROBE.match(line)
        if not match:
            continue
        name, delay, state = match.groups()
        try:
            delay, state = float(delay), float(state)
        except ValueError as error:
            raise OffsetError(f"garbled probe line {line.strip()!r}") from error
        if state not in (0.0, 1.0) or not math.isfinite(delay):
            raise OffsetError(f"garbled probe line {line.strip()!r}")
        found.setdefault(name, []).append((delay, int(state)))
    return found


def replay(records, low, high, steps, low_state):
    """The flip from the probes that a deck logged, which must be exactly those bisect would make."""
    if len(records) != steps + 2:
        raise OffsetError(f"{len(records)} probes, {steps + 2} expected")
    logged = iter(records)

    def decide(delay):
        at, state = next(logged)
        if not math.isclose(at, delay, rel_tol=0, abs_tol=1e-15):
            raise OffsetError(f"probe at {at:g} s where the search goes to {delay:g} s")
        return state

    return bisect(decide, low, high, steps, low_state)


# deck

CIRCUIT = """\
vdd vdd 0 {vdd}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias

* ref through refbuf, fb through two kit inverters, both also into the pfd
vref_source ref_source 0 pwl(0 0 {edge:.6g} 0 {edge_end:.6g} {vdd})
rref_source ref_source ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
vfb_source fb_source 0 pwl(0 0 {edge:.6g} 0 {edge_end:.6g} {vdd})
rfb_source fb_source fb_drive 50
xfb_mid fb_drive 0 0 vdd vdd fb_mid sky130_fd_sc_hd__inv_2
xfb_out fb_mid 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
xpfd ref fb up upb dn dnb vdd 0 pfd

* window trim through kit inverters
vtrim0_source trim0_source 0 {trim0_source}
vtrim1_source trim1_source 0 {trim1_source}
xtrim0 trim0_source 0 0 vdd vdd wtrim0 sky130_fd_sc_hd__inv_1
xtrim1 trim1_source 0 0 vdd vdd wtrim1 sky130_fd_sc_hd__inv_1

xbbpd ref fb wtrim0 wtrim1 bb_late win_early win_late nflat pflat vdd 0 bbpd
xbb_late_load bb_late 0 0 vdd vdd bb_late_load sky130_fd_sc_hd__inv_1
xwin_early_load win_early 0 0 vdd vdd win_early_load sky130_fd_sc_hd__inv_1
xwin_late_load win_late 0 0 vdd vdd win_late_load sky130_fd_sc_hd__inv_1
"""


def search_lines(name, low_state, vdd, span=SPAN, steps=STEPS):
    """Control lines of one sampler's search: both ends, then the halvings, each a probe line."""
    lines = [f"let low = {-span:.6g}", f"let high = {span:.6g}", "let step = -2", f"while step < {steps}",
             "  if step eq -2", "    let delay = low", "  else", "    if step eq -1", "      let delay = high",
             "    else", "      let delay = (low + high)/2", "    end", "  end",
             f"  let start = {EDGE:.6g} + delay", f"  let stop = start + {RISE:.6g}",
             f"  alter @vfb_source[pwl] = [ 0 0 $&start 0 $&stop {vdd:g} ]",
             f"  tran 1p {STOP:.6g} 0 {TMAX:.6g}",
             f"  let decided = v({name})[length(time)-1] gt {vdd / 2:g}",
             '  set decision = "$&decided"', '  set probed = "$&delay"', "  destroy all", "  setplot const",
             f'  echo "probe {name} $probed $decision"',
             "  if step ge 0", f"    if $decision eq {low_state}", "      let low = delay", "    else",
             "      let high = delay", "    end", "  end", "  let step = step + 1", "end"]
    return lines


def offset_deck(ctx, span=SPAN, steps=STEPS):
    includes = "\n".join(f".include {path}" for path in ctx.includes())
    circuit = CIRCUIT.format(vdd=ctx.vdd, edge=EDGE, edge_end=EDGE + RISE,
                             trim0_source=0 if WTRIM & 1 else ctx.vdd, trim1_source=0 if WTRIM & 2 else ctx.vdd)
    lines = ["bbpd sampler flips", includes, circuit, ".control", "set num_threads=1", "set numdgt=12",
             "option noinit", f"tran 1p {STOP:.6g} 0 {TMAX:.6g}", "write offset_pins.raw v(ref) v(fb)",
             "destroy all", "setplot const"]
    for name, low_state in SAMPLERS.items():
        lines += search_lines(name, low_state, ctx.vdd, span, steps)
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def check_log(code, log):
    """Raise unless ngspice exited cleanly, printed no fatal line and reached the end of its script."""
    fatal = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if code != 0 or fatal:
        raise OffsetError(f"ngspice exit {code}; {' / '.join(fatal[:3])}")
    if not any(line.strip() == DONE for line in log.splitlines()):
        raise OffsetError("the log ends before the search did")
    return log


def pin_skew(time, ref, fb, vdd):
    """fb less ref at the detector's pins, one rising edge each, for equal edges at the sources."""
    try:
        ref_edges = waves.crossings(time, ref, vdd / 2, rising=True)
        fb_edges = waves.crossings(time, fb, vdd / 2, rising=True)
    except waves.MeasureError as error:
        raise OffsetError(f"pins: {error}") from error
    if ref_edges.size != 1 or fb_edges.size != 1:
        raise OffsetError(f"{ref_edges.size} ref and {fb_edges.size} fb edges at the pins, 1 each expected")
    return float(fb_edges[0] - ref_edges[0])


def figures(flips, pins):
    """The bench's figures in ps from the flips at the sources (s) and the pins' skew (s)."""
    center = flips["bb_late"] + pins
    early = flips["win_early"] + pins
    late = flips["win_late"] + pins
    return {
        "detector_offset_ps": 1e12 * center,
        "window_early_ps": 1e12 * early,
        "window_late_ps": 1e12 * late,
        "window_skew_ps": 1e12 * ((late - center) - (center - early)),
        "pin_skew_ps": 1e12 * pins,
    }


def measure(ctx, span=SPAN, steps=STEPS):
    name = "offset"
    (ctx.folder / f"{name}.sp").write_text(offset_deck(ctx, span, steps))
    (ctx.folder / "offset_pins.raw").unlink(missing_ok=True)
    code, log = deck.run_ngspice(f"{name}.sp", ctx.folder, timeout=TIMEOUT)
    check_log(code, log)
    found = probes(log)
    flips = {sampler: replay(found.get(sampler, []), -span, span, steps, low_state)
             for sampler, low_state in SAMPLERS.items()}
    try:
        plot = raw.read_last(ctx.folder / "offset_pins.raw")
        pins = pin_skew(plot["time"], plot["v(ref)"], plot["v(fb)"], ctx.vdd)
    except (raw.RawFileError, KeyError) as error:
        raise OffsetError(f"pins: {error}") from error
    return figures(flips, pins)


# run folder

def mismatch_header(corner, seed):
    """The corner's header with the kit's mismatch on, drawn from seed, as signoff writes it for a sample."""
    text = corners.header(corner, seed=seed)
    if ".param MC_MM_SWITCH=0" not in text:
        raise OffsetError("the corner header has no mismatch switch")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, help="mismatch sample (default: none, the nominal circuit)")
    args = bench.add_run_options(parser).parse_args(argv)
    if args.seed is not None and args.seed < 1:
        parser.error("--seed takes 1 or more")
    if args.seed is not None and "SIGNOFF_DIR" in os.environ:
        parser.error("under signoff the sample comes from $SIGNOFF_HEADER")
    ctx = bench.context("offset", args.corner, False, args.out, args.extracted)
    if args.seed is not None:
        ctx.header.write_text(mismatch_header(args.corner, args.seed))

    # signoff starts ngspice with ngbehavior=hsa, which draws other mismatch from the same seed, so a
    # standalone run does too and its seed N is signoff's sample N
    if "SIGNOFF_DIR" not in os.environ:
        (ctx.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        os.environ["SPICE_USERINIT_DIR"] = str(ctx.folder)
    bench.print_figures(measure(ctx))
    return 0


if __name__ == "__main__":
    bench.exit_with(main, (SimulationFailed, OffsetError, waves.MeasureError, raw.RawFileError, OSError,
                           subprocess.TimeoutExpired), "simulation failed")
