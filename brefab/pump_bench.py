"""Pump bench: the reference spur at 800 MHz from the detector, pump and filter on transistors.

python3 -m brefab.pump_bench [--corner CORNER]; under signoff the corner comes from $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR. Prints spur_hold_dbc and spur_tracking_dbc.
"""

import argparse
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from brefab import bench, measure as waves, params, raw
from brefab.pins import fb_tap
from brefab.loop import SimulationFailed

ROOT = Path(__file__).resolve().parent.parent
GAIN_TRIM = ROOT / "rtl" / "gain_trim.sv"

FREF = params.FREF
DIVIDE = 16
GRID = 1 / (DIVIDE * FREF)
CODE = 128
WINDOW_LARGEST = 90e-12
START = 2e-9
EDGE = 50e-12
WIDTH = DIVIDE / 2 * GRID - EDGE
# vp settles with about 20 ns; 5 cycles then 2 gave the spur of 8 then 8 within 0.001 dB, its mean within 0.2%
SETTLE_CYCLES = 5
COUNT_CYCLES = 2
# the first edges reach the pfd's pins within 0.3 ns, skewed as in the next cycle within 0.03 ps
SKEW_STOP = START + 1e-9
# 10 ps steps throughout left the spur 0.10 dB (hold, fb late) and 0.18 dB (tracking) from 5 ps at tt;
# trtol 0.1 with steps up to 200 ps lands within 0.08 dB of 5 ps in a quarter of the steps
TSTEP = 10e-12
TMAX = 200e-12
# between the edges vp only decays through the filter; steps up to 1 ns there take 13% off a case's
# iterations and moved no spur by more than 0.03 dB, no ripple or mean by more than 0.5% at any corner
CASE_TMAX = 1e-9
STEPPING = ("option trtol=0.1",)
POINTS_PER_CYCLE = 4000
HARMONICS = 3
SETTLED = 0.03
PHASE_TOLERANCE = 2e-12
SEARCH_BANDS = (0, 8)
SEARCH_FROM = 4e-9
SEARCH_STOP = 10e-9
SEARCH_COUNT = 2
SEARCH_FASTEST = 1.25e9

TYPICAL = re.compile(r"localparam\s+logic\s*\[127:0\]\s*TYPICAL\s*=\s*\{([^}]*)\}\s*;")
ENTRY = re.compile(r"^4'd(\d+)$")


class BenchError(SimulationFailed):
    """A figure of the pump bench that can't be made from what the runs left."""


# one ngspice process a circuit

MARKER = "pump_block_"


class Session:
    """ngspice in pipe mode: the circuit is read and expanded once, then takes runs one block at a time.

    Expanding the kit's subcircuits costs 3 to 7 CPU s a deck, as much as a short run. Each block of
    control lines ends with an echoed marker, so its output is read whole before the next is sent.
    """

    def __init__(self, ctx, name, text):
        self.ctx = ctx
        self.name = name
        self.blocks = 0
        (ctx.folder / f"{name}.sp").write_text(text)
        self.log = open(ctx.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=ctx.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, errors="replace", env=dict(os.environ, OMP_NUM_THREADS="1"))
        try:
            loaded = self.send(["set noaskquit", f"source {name}.sp"])
            if not any(line.strip() == params.DONE for line in loaded.splitlines()):
                raise BenchError(f"{name}: the circuit's control lines did not run")
        except BenchError:
            self.close()
            raise

    def send(self, lines):
        """Output of a block of control lines; a fatal line or an ngspice that ended raises."""
        self.blocks += 1
        marker = f"{MARKER}{self.blocks}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            raise BenchError(f"{self.name}: ngspice no longer reads its input") from error
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise BenchError(f"{self.name}: ngspice ended during {lines[0]!r}, exit {self.process.wait()}")
        fatal = [line.strip() for line in output if params.FATAL.search(line)]
        if fatal:
            raise BenchError(f"{self.name}: {' / '.join(fatal[:3])}")
        return "".join(output)

    def values(self, names):
        """{name: value} of scalar vectors, from one echoed line."""
        text = self.send([f"echo {MARKER}values " + " ".join(f"$&{name}" for name in names)])
        lines = [line.split()[1:] for line in text.splitlines() if line.startswith(f"{MARKER}values ")]
        if len(lines) != 1 or len(lines[0]) != len(names):
            raise BenchError(f"{self.name}: no values of {', '.join(names)}")
        try:
            return {name: float(word) for name, word in zip(names, lines[0])}
        except ValueError as error:
            raise BenchError(f"{self.name}: garbled values {' '.join(lines[0])!r}") from error

    def close(self):
        """End ngspice and wait for it, so that its CPU time is counted; its exit status."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            for line in self.process.stdout:
                self.log.write(line)
        code = self.process.wait()
        self.log.close()
        return code

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        code = self.close()
        if kind is None and code != 0:
            raise BenchError(f"{self.name}: ngspice exit {code}")
        return False


# gain trim of the band

def typical_trims(path=GAIN_TRIM):
    """The pump trim of each band as the logic comes out of reset, band 0 first."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"gain trim table unreadable: {error}") from error
    match = TYPICAL.search(text)
    if not match:
        raise BenchError(f"{path}: no TYPICAL table")
    trims = []
    for entry in match.group(1).split(","):
        found = ENTRY.match(entry.strip())
        if not found or int(found.group(1)) >= params.TRIMS:
            raise BenchError(f"{path}: garbled trim entry {entry.strip()!r}")
        trims.append(int(found.group(1)))
    if len(trims) != params.BANDS:
        raise BenchError(f"{path}: {len(trims)} trim entries, {params.BANDS} expected")
    return trims


# spur from a waveform

def amplitudes(time, wave, fref, start, cycles, harmonics=HARMONICS, points=POINTS_PER_CYCLE):
    """Amplitude of wave at fref, 2 fref, ... over a whole number of reference cycles from start.

    The wave is taken linearly onto an even grid first, since the simulator's steps are not even, and a
    straight drift is taken out.
    """
    try:
        time, wave = waves.waveform(time, wave)
    except waves.MeasureError as error:
        raise BenchError(str(error)) from error
    if cycles < 1 or int(cycles) != cycles:
        raise BenchError(f"{cycles} cycles, a whole number expected")
    stop = start + cycles / fref
    if time[0] > start or time[-1] < stop:
        raise BenchError(f"wave covers {time[0]:g} to {time[-1]:g} s, {start:g} to {stop:g} s needed")
    count = int(cycles) * points
    grid = start + np.arange(count) / (points * fref)
    even = np.interp(grid, time, wave)

    # a drift still left in vp would leak into every bin; the mean of each whole cycle holds no periodic part
    if cycles >= 2:
        means = even.reshape(int(cycles), points).mean(axis=1)
        centers = grid.reshape(int(cycles), points).mean(axis=1)
        slope = np.polyfit(centers, means, 1)[0]
        even = even - slope * (grid - grid.mean())
    spectrum = np.fft.rfft(even) / count
    return [float(2 * abs(spectrum[int(cycles) * harmonic])) for harmonic in range(1, harmonics + 1)]


def sideband_dbc(kvco, amplitude, offset):
    """Narrow-band FM: each sideband of a tone of amplitude A at offset is Kvco A/(2 offset) of the carrier."""
    if not (kvco > 0 and amplitude > 0 and offset > 0):
        raise BenchError(f"sideband of gain {kvco:g} Hz/V, amplitude {amplitude:g} V at {offset:g} Hz")
    return 20 * math.log10(kvco * amplitude / (2 * offset))


def spur(kvco, time, wave, fref, start, cycles, harmonics=HARMONICS):
    """(dBc of the worse sideband, its harmonic, amplitudes) over the first harmonics of fref.

    The two halves of the window must give the same fundamental within SETTLED, else vp has not settled.
    """
    found = amplitudes(time, wave, fref, start, cycles, harmonics)
    if cycles >= 2:
        half = cycles // 2
        first = amplitudes(time, wave, fref, start, half, 1)[0]
        second = amplitudes(time, wave, fref, start + half / fref, half, 1)[0]
        if abs(first - second) > SETTLED * max(first, second):
            raise BenchError(f"vp not settled: {1e3 * first:.3f} mV then {1e3 * second:.3f} mV at fref")
    levels = [sideband_dbc(kvco, amplitude, harmonic * fref) for harmonic, amplitude in enumerate(found, 1)]
    worst = max(range(len(levels)), key=lambda index: levels[index])
    return levels[worst], worst + 1, found


# oscillator gain at 800 MHz

def search_pair(found, target):
    """The measured bands next to target, (faster, slower), -1 or BANDS where none is measured on a side.

    found maps band to frequency, which falls as the band rises.
    """
    faster = [band for band, frequency in found.items() if frequency >= target]
    slower = [band for band, frequency in found.items() if frequency < target]
    if faster and slower and max(faster) > min(slower):
        raise BenchError(f"ring frequency rises with band between {min(slower)} and {max(faster)}")
    return (max(faster) if faster else -1), (min(slower) if slower else params.BANDS)


def search_next(found, target):
    """Bands to run next in the search for the band nearest target, none once it is bracketed.

    The next bands are the two either side of target on a line through the periods of the measured bands
    nearest it, inside the gap left between the measured bands.
    """
    low, high = search_pair(found, target)
    if high == low + 1:
        return []
    if len(found) < 2:
        raise BenchError(f"{len(found)} band measured, 2 needed to search")
    near = [band for band in (low, high) if 0 <= band < params.BANDS]
    near += sorted((band for band in found if band not in near), key=lambda band: abs(found[band] - target))
    first, second = near[:2]
    slope = (1 / found[second] - 1 / found[first]) / (second - first)
    wanted = []
    if slope > 0:
        crossing = math.floor(first + (1 / target - 1 / found[first]) / slope)
        wanted = [band for band in (crossing, crossing + 1) if low < band < high]
    return wanted or [low + 1]


def nearest(found, target):
    """The band of found nearest target in frequency; ties go to the lower band."""
    if not found:
        raise BenchError("no band measured")
    return min(found, key=lambda band: (abs(found[band] - target), band))


def ring_frequencies(session, runs, windows):
    """Frequency of each run, {run name: Hz}, the runs sent to the oscillator's session in order.

    windows gives each run's (start, stop, counted periods, settling periods before those).
    """
    for run in runs.values():
        session.send(run)
    found = {}
    for run_name in runs:
        start, stop, count, settle = windows[run_name]
        edges = params.ring_edges(session.ctx, run_name)
        found[run_name] = params.segment_frequencies([(start, stop)], edges, count, settle)[0]
    return found


def search_bands(session, bands):
    """Short runs at code 128 with vp at vref, {band: Hz}; they rank bands but settle only to about 2%."""
    runs, windows = {}, {}
    for band in bands:
        name = f"search_b{band}"
        runs[name] = params.band_run(name, band, CODE, SEARCH_STOP, params.tmax_for(SEARCH_FASTEST))
        windows[name] = (SEARCH_FROM, SEARCH_STOP, SEARCH_COUNT, 0)
    found = ring_frequencies(session, runs, windows)
    return {band: found[f"search_b{band}"] for band in bands}


def gain_runs(session, band, guess):
    """k_p of band at code 128, the slope at vp = vref from one run that steps vp about vref (params.kp_run),
    and the band's frequency at vp = vref in that run."""
    name = f"kp_b{band}"
    lines, windows = params.kp_run(name, band, CODE, guess)
    session.send(lines)
    edges = params.ring_edges(session.ctx, name)
    frequencies = [params.window_frequency(edges, *window) for window in windows]
    return dict(band=band, band_hz=frequencies[0], kp_per_v=params.slope_at_vref(*frequencies))


def oscillator_gain(ctx):
    """The band nearest N fref at code 128, its frequency, k_p (1/V) and k_p N fref (Hz/V).

    Short runs find the band; its k_p run gives the settled frequency, which rescales the short runs' ranking
    once, and the neighbour's k_p run follows if that moves the nearest band.
    """
    ctx = bench.subfolder(ctx, "ring")
    target = DIVIDE * FREF
    with Session(ctx, "ring", params.oscillator_deck(ctx, "ring search and gain", [])) as session:
        found = search_bands(session, SEARCH_BANDS)
        for _ in range(params.BANDS):
            wanted = search_next(found, target)
            if not wanted:
                break
            found.update(search_bands(session, wanted))
        pair = {band: found[band] for band in search_pair(found, target) if band in found}
        band = nearest(pair, target)
        gain = gain_runs(session, band, found[band])
        scale = gain["band_hz"] / found[band]
        other = nearest({key: scale * value for key, value in pair.items()}, target)
        if other != band:
            second = gain_runs(session, other, scale * found[other])
            if nearest({band: gain["band_hz"], other: second["band_hz"]}, target) == other:
                gain = second
    return dict(gain, kvco_hz_per_v=gain["kp_per_v"] * target)


# detector, pump and filter at 800 MHz timing

PUMP = """\
vdd vdd 0 {vdd}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias

* ref through refbuf; fb through two kit inverters, its edges on the ring's grid
vref_src ref_src 0 pulse(0 {vdd} {start:.6g} {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})
rref_src ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
{fb_driver}
* bbpd samplers and route
cbbpd_ref ref 0 30f
cbbpd_fb fb 0 30f

* detector, pump at the band's trim, filter to vref
xpfd ref fb up upb dn dnb vdd 0 pfd
{trim}
xcp up upb dn dnb trim0 trim1 trim2 trim3 vdd vp ngm nflat pflat vdd 0 cp
xlpf vp vref vdd 0 lpf

* vtoi loads vp; idac at code 128 and the held ring load ictl as in the pll
xvtoi vp vref ictl ngm vdd 0 vtoi
{code}
xidac code0 code1 code2 code3 code4 code5 code6 code7 ictl nflat vdd 0 idac
{band}
xring ictl band0 band1 band2 band3 band4 0 osc vdd 0 ring
""" + fb_tap("fb")

SAVED = ("vp", "vref", "ref", "fb")


def _levels(name, value, width, vdd):
    return "\n".join(f"v{name}{index} {name}{index} 0 {vdd * ((value >> index) & 1):g}" for index in range(width))


def pump_deck(ctx, title, trim, band):
    """The detector, pump and filter with the band's trim and the ring's load; runs come as pump_run lines."""
    fb_source = f"pulse(0 {ctx.vdd} {START:.6g} {EDGE:.4g} {EDGE:.4g} {WIDTH:.6g} {1 / FREF:.6g})"
    text = PUMP.format(
        vdd=ctx.vdd, start=START, fb_driver=params.driver("fb", fb_source), edge=EDGE, width=WIDTH, period=1 / FREF,
        trim=_levels("trim", trim, 4, ctx.vdd), code=_levels("code", CODE, 8, ctx.vdd),
        band=_levels("band", band, 5, ctx.vdd))
    vectors = " ".join(f"v({node})" for node in SAVED)
    includes = "\n".join(f".include {path}" for path in ctx.includes())
    lines = [title, includes, text, ".control", "set num_threads=1", *STEPPING, f"save {vectors}",
             f"echo {params.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_run(vdd, raw_name, offset, stop, tmax=TMAX):
    """Control lines of one transient with fb moved offset from ref at the sources, written to raw_name."""
    vectors = " ".join(f"v({node})" for node in SAVED)
    source = f"0 {vdd:g} {START + offset:.6g} {EDGE:.4g} {EDGE:.4g} {WIDTH:.6g} {1 / FREF:.6g}"
    return [f"alter @vfb_src[pulse] = [ {source} ]", f"tran {TSTEP:.4g} {stop:.6g} 0 {tmax:.4g}",
            f"write {raw_name}.raw {vectors}", "destroy all"]


def simulate(session, runs, tmax=TMAX):
    """Send runs, each (raw name, offset, stop), and read their records; records left from before go first."""
    for raw_name, _, _ in runs:
        (session.ctx.folder / f"{raw_name}.raw").unlink(missing_ok=True)
    for raw_name, offset, stop in runs:
        session.send(pump_run(session.ctx.vdd, raw_name, offset, stop, tmax))
    return {raw_name: read_run(session.ctx, raw_name) for raw_name, _, _ in runs}


def read_run(ctx, name):
    try:
        plot = raw.read_last(ctx.folder / f"{name}.raw")
        return {"time": np.asarray(plot["time"], dtype=float),
                **{node: np.asarray(plot[f"v({node})"], dtype=float) for node in SAVED}}
    except (raw.RawFileError, KeyError) as error:
        raise BenchError(f"{name}: {error}") from error


def pin_offset(run, vdd, after):
    """Mean fb less ref rising edge at the pfd's pins, edges after the given time."""
    try:
        ref = waves.edges(run["time"], run["ref"], vdd / 2, hysteresis=0.1 * vdd)
        fb = waves.edges(run["time"], run["fb"], vdd / 2, hysteresis=0.1 * vdd)
    except waves.MeasureError as error:
        raise BenchError(str(error)) from error
    ref, fb = ref[ref > after], fb[fb > after - 1 / (2 * FREF)]
    if ref.size == 0 or fb.size < ref.size:
        raise BenchError(f"{ref.size} ref and {fb.size} fb edges after {after:g} s")
    offsets = np.array([fb[np.argmin(abs(fb - edge))] - edge for edge in ref])
    return float(offsets.mean())


def case_figures(run, vdd, kvco):
    """Spur, ripple, phase at the pins and mean of vp less vref of one case's run."""
    start = START + SETTLE_CYCLES / FREF - GRID
    pins = pin_offset(run, vdd, start)
    level, harmonic, found = spur(kvco, run["time"], run["vp"] - run["vref"], FREF, start, COUNT_CYCLES)
    vp_only = amplitudes(run["time"], run["vp"], FREF, start, COUNT_CYCLES, 1)[0]
    mean = waves.average(run["time"], run["vp"] - run["vref"], start, start + COUNT_CYCLES / FREF)
    return dict(dbc=level, harmonic=harmonic, ripple_v=found[0], ripple_harmonics_v=found, vp_ripple_v=vp_only,
                pins_s=pins, vp_offset_v=float(mean))


def pump_session(ctx, trim, band):
    return Session(ctx, "pump", pump_deck(ctx, "pump spur: path skew, then hold and tracking", trim, band))


def pump_cases(session, offsets, kvco):
    """Figures of each case, {name: ...}; offsets gives fb less ref at the sources by case."""
    stop = START + (SETTLE_CYCLES + COUNT_CYCLES) / FREF + 2 * EDGE
    found = simulate(session, [(f"pump_{name}", offset, stop) for name, offset in offsets.items()], CASE_TMAX)
    return {name: case_figures(found[f"pump_{name}"], session.ctx.vdd, kvco) for name in offsets}


def skew(session):
    """fb less ref at the pfd's pins when the sources' edges coincide."""
    name = "pump_skew"
    return pin_offset(simulate(session, [(name, 0.0, SKEW_STOP)])[name], session.ctx.vdd, START - GRID)


# detector's samplers

SAMPLER_RISE = 50e-12
PINS = "sampler_pins"


def sampler_deck(ctx):
    """params.samplers' circuit; the probes come as runs."""
    edge = params.SAMPLER_EDGE
    circuit = params.SAMPLER_DECK.format(edge=edge, edge_end=edge + SAMPLER_RISE, wtrim0=ctx.vdd * (params.WTRIM & 1),
                                         wtrim1=ctx.vdd * (params.WTRIM >> 1))
    includes = "\n".join(f".include {path}" for path in ctx.includes())
    lines = ["bbpd sampler flips at the default window trim", includes, circuit, ".control", "set num_threads=1",
             "option noinit", f"echo {params.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def sampler_probe(session, delay, names, record=None):
    """State of each named sampler at the end of a run with fb delay later than ref at the sources."""
    vdd = session.ctx.vdd
    start = params.SAMPLER_EDGE + delay
    stop = start + SAMPLER_RISE
    # the alter of params.sampler_deck, whose $& substitutions print %G
    lines = [f"alter @vfb_src[pwl] = [ 0 0 {start:G} 0 {stop:G} {vdd} ]",
             f"tran 1p {params.SAMPLER_STOP:.4g} 0 {params.SAMPLER_TMAX:.4g}"]
    if record:
        lines.append(f"write {record}.raw v(ref) v(fb)")
    lines += [f"let state_{name} = v({name})[length(time)-1] gt {vdd / 2}" for name in names]
    session.send(lines)
    found = session.values([f"state_{name}" for name in names])
    session.send(["destroy all"])
    states = {}
    for name in names:
        if found[f"state_{name}"] not in (0, 1):
            raise BenchError(f"{name}: state {found[f'state_{name}']:g}")
        states[name] = int(found[f"state_{name}"])
    return states


def search_in_step(probe, low, high, steps, low_states=None):
    """Flip of each sampler as params.bisect finds it, the searches halving in step.

    probe(delay, names) gives {name: state} at delay; a delay that several searches reach at the same step
    is probed once for all of them. low_states gives each sampler's state below its flip (params.SAMPLERS).
    Returns ({name: flip}, {name: [(delay, state), ...]}).
    """
    low_states = params.SAMPLERS if low_states is None else low_states
    brackets = {name: [low, high] for name in low_states}
    records = {name: [] for name in low_states}
    for _ in range(steps):
        wanted = {}
        for name, (below, above) in brackets.items():
            wanted.setdefault((below + above) / 2, []).append(name)
        for delay, names in wanted.items():
            states = probe(delay, names)
            for name in names:
                if name not in states:
                    raise BenchError(f"no state of {name} at {delay:g} s")
                records[name].append((delay, states[name]))
                brackets[name][0 if states[name] == low_states[name] else 1] = delay
    flips = {name: params.flip(records[name], low, high, steps, state) for name, state in low_states.items()}
    return flips, records


def samplers(ctx):
    """Sampler windows and center offset as params.samplers measures them, in one ngspice session.

    Its three searches halve in step here, so that a delay two of them probe is run once, and the first
    probe, at 0, is the run at the pins.
    """
    (ctx.folder / f"{PINS}.raw").unlink(missing_ok=True)
    with Session(ctx, "sampler", sampler_deck(ctx)) as session:
        def probe(delay, names):
            states = sampler_probe(session, delay, names, PINS if delay == 0 else None)
            session.send([f"echo probe {name} {delay:G} {states[name]}" for name in names])
            return states

        flips, _ = search_in_step(probe, -params.PROBE_RANGE, params.PROBE_RANGE, params.PROBE_STEPS)
    try:
        return params.windows(flips, ctx.folder / f"{PINS}.raw", ctx.vdd)
    except params.MissingFigure as error:
        raise BenchError(str(error)) from error


def measure(ctx, window=None):
    """Every figure of the bench at ctx's corner.

    The hold cases sit at the window's edges either side of the detector's center, the window being the
    larger of the measured one and the largest the architecture allows; tracking sits at the center,
    where the integral path holds the phase.
    """
    ctx = params.lean(ctx)
    gain = oscillator_gain(ctx)
    trim = typical_trims()[gain["band"]]
    if window is None:
        window = samplers(bench.subfolder(ctx, "samplers"))
    center = -window["offset_s"]
    early = max(WINDOW_LARGEST, window["tau_early_s"])
    late = max(WINDOW_LARGEST, window["tau_late_s"])

    cases = {"hold_early": center - early, "hold_late": center + late, "tracking": center}
    with pump_session(ctx, trim, gain["band"]) as session:
        paths = skew(session)
        offsets = {name: target - paths for name, target in cases.items()}
        results = pump_cases(session, offsets, gain["kvco_hz_per_v"])
    for name, target in cases.items():
        if abs(results[name]["pins_s"] - target) > PHASE_TOLERANCE:
            raise BenchError(f"{name}: fb at {1e12 * results[name]['pins_s']:.1f} ps from ref at the pins, "
                             f"{1e12 * target:.1f} ps set")

    hold = max(("hold_early", "hold_late"), key=lambda name: results[name]["dbc"])
    figures = {
        "spur_hold_dbc": results[hold]["dbc"],
        "spur_tracking_dbc": results["tracking"]["dbc"],
        "spur_hold_harmonic": results[hold]["harmonic"],
        "spur_tracking_harmonic": results["tracking"]["harmonic"],
        "band": gain["band"],
        "band_mhz": gain["band_hz"] / 1e6,
        "trim": trim,
        "kp_per_v": gain["kp_per_v"],
        "kvco_hz_per_v": gain["kvco_hz_per_v"],
        "hold_window_ps": 1e12 * (early if hold == "hold_early" else late),
        "window_early_ps": 1e12 * window["tau_early_s"],
        "window_late_ps": 1e12 * window["tau_late_s"],
        "center_ps": 1e12 * center,
        "path_skew_ps": 1e12 * paths,
    }
    for name, result in results.items():
        figures[f"{name}_phase_ps"] = 1e12 * result["pins_s"]
        for harmonic, amplitude in enumerate(result["ripple_harmonics_v"], 1):
            figures[f"{name}_ripple_h{harmonic}_mv"] = 1e3 * amplitude
        figures[f"{name}_vp_ripple_mv"] = 1e3 * result["vp_ripple_v"]
        figures[f"{name}_vp_offset_mv"] = 1e3 * result["vp_offset_v"]
        figures[f"{name}_dbc"] = result["dbc"]
    notes = [f"spur_hold is the fb-{hold.split('_')[1]} case, sideband at {results[hold]['harmonic']} fref",
             f"spur_tracking is the sideband at {results['tracking']['harmonic']} fref",
             "ripple is that of vp less vref, which vtoi turns into ring current"]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    args = bench.add_run_options(parser).parse_args(argv)
    ctx = bench.context("pump", args.corner, False, args.out, args.extracted)
    figures, notes = measure(ctx)
    bench.print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    bench.exit_with(main, (SimulationFailed, waves.MeasureError, raw.RawFileError), "simulation failed")
