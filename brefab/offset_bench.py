"""Offset bench: the fb delay at which each sampler of the bang-bang detector flips, in one mismatch sample."""

import argparse
import math
import os
import subprocess
import threading

from brefab import bench, corners, measure as waves, raw
from brefab.loop import SimulationFailed
from brefab.params import FATAL, PROBE, SAMPLERS
from brefab.pins import fb_tap

SPAN = 256e-12
STEP = 0.5e-12
LEAD = 20e-12
RISE = 50e-12
READ = 1.05e-9
TMAX = 4e-12
WTRIM = 1
TIMEOUT = 600
READY = "offset_ready"
DONE = "offset_done"
PINS = "offset_pins.raw"
FIRST_JUMP = 4
CLOSE_JUMP = 2
LIMIT = 40
ANALOG = 0.05

# each sampler's data and clock pins inside the detector: the data edge is where inp less inn changes sign
SAMPLER_PINS = {"bb_late": ("fb_center_n", "fb_center", "clock_center"),
                "win_early": ("fb_early", "fb_early_n", "clock_early"),
                "win_late": ("fb_late_n", "fb_late", "clock_late")}
# the equal-edge run lasts until every sampler's data and clock edges have passed
PINS_END = 0.6e-9

# each search starts where the sampler's data less clock at its pins equals APERTURE, the mean of the 30
# mismatch samples at tt and window trim 1 (runs/offset-cpu2); the samplers' own mismatch leaves 1.3 to
# 2.3 ps rms about it, against 3.8 to 5 ps rms of the flips themselves
APERTURE = {"bb_late": 70.87e-12, "win_early": 82.45e-12, "win_late": 74.33e-12}


class OffsetError(SimulationFailed):
    """A flip that the search did not find, or a run whose output can't be read."""


# search

def flip(decide, start, low_state, level, known=(), span=SPAN, step=STEP):
    """Flip of a sampler's output on the grid of step between -span and span.

    decide(delay) gives the output (V), which is read against level; low_state is the state below the
    flip, and known holds (delay, output) pairs already simulated. From start the search steps outward,
    doubling, until the state changes, then narrows the bracket to one step at the grid point nearest to
    where the outputs interpolate to level, or by halving after two interpolations that together gained
    less than half. Returns the middle of the last bracket: for an output that flips once, the flip that
    a bisection of the same grid finds.
    """
    ends = round(span / step)
    if not (ends >= 1 and level > 0):
        raise OffsetError(f"search from {-span:g} to {span:g} in steps of {step:g}")
    outputs = {}
    for delay, value in known:
        index = round(delay / step)
        if abs(index * step - delay) < 1e-3 * step and abs(index) <= ends:
            outputs[index] = value
    count = 0

    def below(index):
        return (outputs[index] > level) == bool(low_state)

    def visit(index):
        nonlocal count, low, high
        if index not in outputs:
            count += 1
            if count > LIMIT:
                raise OffsetError(f"no flip found in {LIMIT} runs")
            value = decide(index * step)
            if not math.isfinite(value):
                raise OffsetError(f"output {value} at {index * step:g}")
            outputs[index] = value
        if below(index):
            low = index
        else:
            high = index

    def rising(index):
        return outputs[index] if low_state == 0 else 2 * level - outputs[index]

    def analog(index):
        return ANALOG * 2 * level < outputs[index] < (1 - ANALOG) * 2 * level

    def toward(runs, jump):
        """Steps to the next run: to the grid point past where the last two outputs extrapolate to level, at
        most jump; a short step after a saturated output, whose level says nothing of the slope."""
        if len(runs) < 2 or not analog(runs[-1]):
            return jump
        if not analog(runs[-2]):
            return min(CLOSE_JUMP, jump)
        (before, last), change = runs[-2:], rising(runs[-1]) - rising(runs[-2])
        if change == 0 or (last - before) * change <= 0:
            return jump
        at = last + (last - before) * (level - rising(last)) / change
        return min(max(math.ceil(abs(at - last) - 1e-9), 1), jump)

    # bracket from the known outputs, then the start
    high = min((index for index in outputs if not below(index)), default=None)
    low = max((index for index in outputs if below(index) and (high is None or index < high)), default=None)
    first = min(max(round(start / step), -ends), ends)
    if (low is None or first > low) and (high is None or first < high):
        visit(first)
        later = below(first)
    else:
        later = high is None or (low is not None and first <= low)

    # outward from there, doubling, until the state changes; an analog output points the step
    runs = [first] if first in outputs else []
    jump = CLOSE_JUMP if runs and analog(first) else FIRST_JUMP
    while later and not (high is not None and high - low <= jump):
        if low == ends:
            raise OffsetError(f"no flip between {-span:g} and {span:g}")
        runs.append(min(low + toward(runs, jump), ends))
        visit(runs[-1])
        jump *= 2
    while not later and not (low is not None and high - low <= jump):
        if high == -ends:
            raise OffsetError(f"state {1 - low_state} at the early end {-span:g}, {low_state} expected")
        runs.append(max(high - toward(runs, jump), -ends))
        visit(runs[-1])
        jump *= 2

    # narrow to one step
    widths = [high - low]
    used = [False, False]
    while high - low > 1:
        index = (low + high) // 2
        stalled = used[-1] and used[-2] and 2 * widths[-1] > widths[-3]
        interpolate = not stalled and rising(high) > rising(low) and (analog(low) or analog(high))
        if interpolate:
            at = low + (high - low) * (level - rising(low)) / (rising(high) - rising(low))
            index = min(max(round(at), low + 1), high - 1)
        visit(index)
        widths.append(high - low)
        used.append(interpolate)
    return (low + 0.5) * step


def search(probe, level, outputs, starts):
    """Every sampler's flip, each from its start; outputs maps delay to {sampler: output} and gains each run."""
    flips = {}
    for name in SAMPLERS:
        def decide(delay, name=name):
            if delay not in outputs:
                outputs[delay] = probe(delay)
            return outputs[delay][name]

        known = [(delay, values[name]) for delay, values in outputs.items()]
        flips[name] = flip(decide, starts[name], SAMPLERS[name], level, known)
    return flips


def sampler_skews(plot, vdd):
    """Data less clock edge (s) at each sampler's pins, for equal edges at the sources."""
    skews = {}
    for name, (inp, inn, clock) in SAMPLER_PINS.items():
        try:
            time = plot["time"]
            data = waves.crossings(time, plot[f"v(xbbpd.{inp})"] - plot[f"v(xbbpd.{inn})"], 0.0, rising=None)
            clocks = waves.crossings(time, plot[f"v(xbbpd.{clock})"], vdd / 2, rising=True)
        except (KeyError, waves.MeasureError) as error:
            raise OffsetError(f"{name} pins: {error}") from error
        if data.size != 1 or clocks.size != 1:
            raise OffsetError(f"{data.size} data and {clocks.size} clock edges at {name}'s pins, 1 each expected")
        skews[name] = float(data[0] - clocks[0])
    return skews


def starts(skews):
    """Each search's start: the delay at which the sampler's data less clock would equal its aperture."""
    return {name: APERTURE[name] - skews[name] for name in SAMPLERS}


# deck

CIRCUIT = """\
vdd vdd 0 {vdd}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias

* ref through refbuf, fb through two kit inverters, both also into the pfd
vref_source ref_source 0 pwl(0 0 {lead:.6g} 0 {lead_end:.6g} {vdd})
rref_source ref_source ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
vfb_source fb_source 0 pwl(0 0 {lead:.6g} 0 {lead_end:.6g} {vdd})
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
""" + fb_tap("fb")


CONTROL = """\
.control
set num_threads=1
set numdgt=12
option noinit
.endc
.end
"""


def offset_deck(ctx):
    includes = "\n".join(f".include {path}" for path in ctx.includes())
    circuit = CIRCUIT.format(vdd=ctx.vdd, lead=LEAD, lead_end=LEAD + RISE,
                             trim0_source=0 if WTRIM & 1 else ctx.vdd, trim1_source=0 if WTRIM & 2 else ctx.vdd)
    return "\n".join(["bbpd sampler flips", includes, circuit, CONTROL])


def edge_lines(delay, vdd):
    """The sources' edges apart by delay, the earlier LEAD after the start; returns them and the ref edge."""
    ref_edge = LEAD + max(0.0, -delay)
    fb_edge = ref_edge + delay
    return [f"alter @vref_source[pwl] = [ 0 0 {ref_edge:.6g} 0 {ref_edge + RISE:.6g} {vdd:g} ]",
            f"alter @vfb_source[pwl] = [ 0 0 {fb_edge:.6g} 0 {fb_edge + RISE:.6g} {vdd:g} ]"], ref_edge


def probe_lines(delay, vdd):
    """One transient: the outputs read READ after the ref edge."""
    lines, ref_edge = edge_lines(delay, vdd)
    lines.append(f"tran 1p {ref_edge + READ:.6g} 0 {TMAX:.6g}")
    for name in SAMPLERS:
        lines += [f"let {name}_out = v({name})[length(time)-1]", f'echo "probe {name} {delay:.6g} $&{name}_out"']
    return lines + ["destroy all", "setplot const"]


def pins_lines(vdd, path):
    """Equal edges, up to PINS_END after them: the detector's pins and every sampler's data and clock."""
    lines, ref_edge = edge_lines(0.0, vdd)
    nodes = " ".join(f"v(xbbpd.{node})" for pins in SAMPLER_PINS.values() for node in pins)
    return lines + [f"tran 1p {ref_edge + PINS_END:.6g} 0 {TMAX:.6g}", f"write {path} v(ref) v(fb) {nodes}",
                    "destroy all", "setplot const"]


def probe_outputs(text, delay):
    """{sampler: output} from the "probe NAME DELAY OUTPUT" lines of one transient; any fatal line raises."""
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if fatal:
        raise OffsetError(f"at {delay:g}: {' / '.join(fatal[:3])}")
    found = {}
    for line in text.splitlines():
        match = PROBE.match(line)
        if not match:
            continue
        name, at, value = match.groups()
        try:
            at, value = float(at), float(value)
        except ValueError as error:
            raise OffsetError(f"garbled probe line {line.strip()!r}") from error
        if name not in SAMPLERS or name in found or not math.isfinite(value) or not math.isclose(
                at, delay, rel_tol=0, abs_tol=1e-15):
            raise OffsetError(f"garbled probe line {line.strip()!r} at {delay:g}")
        found[name] = value
    missing = sorted(set(SAMPLERS) - set(found))
    if missing:
        raise OffsetError(f"no output of {', '.join(missing)} at {delay:g}")
    return found


class Session:
    """ngspice in pipe mode on one deck; each probe is a transient with its own fb delay."""

    def __init__(self, folder, deck, vdd):
        self.folder = folder
        self.vdd = vdd
        self.log = []
        self.runs = 0
        (folder / "offset.sp").write_text(deck)
        self.process = subprocess.Popen(
            ["ngspice", "-p", "offset.sp"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, errors="replace", env=dict(os.environ, OMP_NUM_THREADS="1"))
        # a hung run is killed, which ends its output
        self.guard = threading.Timer(TIMEOUT, self.process.kill)
        self.guard.start()
        try:
            fatal = [line.strip() for line in self.send([], READY).splitlines() if FATAL.search(line)]
            if fatal:
                raise OffsetError(f"deck: {' / '.join(fatal[:3])}")
        except BaseException:
            self.__exit__(None, None, None)
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.guard.cancel()
        for stream in (self.process.stdin, self.process.stdout):
            if not stream.closed:
                stream.close()
        (self.folder / "offset.log").write_text("".join(self.log))

    def read_until(self, marker):
        text = []
        for line in self.process.stdout:
            self.log.append(line)
            if line.strip() == marker:
                return "".join(text)
            text.append(line)
        raise OffsetError(f"ngspice ended before {marker}: {''.join(text[-3:]).strip()}")

    def send(self, lines, marker):
        self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
        self.process.stdin.flush()
        return self.read_until(marker)

    def probe(self, delay):
        self.runs += 1
        return probe_outputs(self.send(probe_lines(delay, self.vdd), f"probed_{self.runs}"), delay)

    def pins(self, path):
        """The equal-edge run, written to path; any fatal line raises."""
        self.runs += 1
        text = self.send(pins_lines(self.vdd, path), f"probed_{self.runs}")
        fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
        if fatal:
            raise OffsetError(f"pins: {' / '.join(fatal[:3])}")

    def close(self):
        """End ngspice and check its whole log."""
        self.send([], DONE)
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.log.extend(self.process.stdout)
        code = self.process.wait()
        check_log(code, "".join(self.log))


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


def measure(ctx):
    """The figures, and how many transients the search took besides the equal-edge run."""
    (ctx.folder / PINS).unlink(missing_ok=True)
    with Session(ctx.folder, offset_deck(ctx), ctx.vdd) as session:
        # equal edges first: the pins' skew, and each sampler's data less clock, which sets its start
        session.pins(PINS)
        try:
            plot = raw.read_last(ctx.folder / PINS)
            pins = pin_skew(plot["time"], plot["v(ref)"], plot["v(fb)"], ctx.vdd)
        except (raw.RawFileError, KeyError) as error:
            raise OffsetError(f"pins: {error}") from error
        outputs = {}
        flips = search(session.probe, ctx.vdd / 2, outputs, starts(sampler_skews(plot, ctx.vdd)))
        session.close()
    return figures(flips, pins), len(outputs)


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
    found, runs = measure(ctx)
    bench.print_figures(found, [f"{runs} transients and the equal-edge run"])
    return 0


if __name__ == "__main__":
    bench.exit_with(main, (SimulationFailed, OffsetError, waves.MeasureError, raw.RawFileError, OSError,
                           subprocess.TimeoutExpired), "simulation failed")
