"""Parameters of the loop model, measured at one corner by lean transistor decks.

python3 -m brefab.params --corner CORNER [--json FILE] prints every figure as "name = value";
measure(ctx) returns them as a dict in SI units. Every call simulates again. With --divide-gains it prints
only k_p and Icp R k_p at the operating point of every N from 8 to 16, which the gain trim table is set from.
"""

import argparse
import copy
import json
import math
import re
import resource
from pathlib import Path

import numpy as np

from brefab import bench, deck, measure as waves, raw
from brefab.loop import SimulationFailed
from brefab.pins import fb_tap

FREF = 50e6
BANDS = 32
RING_CODES = (0, 128, 255)
GROUP = 8
STEPS_PER_CYCLE = 50
SETTLE_PERIODS = 2
COUNT_PERIODS = 4
SEGMENT_PERIODS = 7.5
START_NS = 12.0
# k_p is the slope at vp = vref, where lock holds vp: one transient steps vp to vref + KP_STEP, vref - KP_STEP
# and back, KP_SEGMENT each; the ring's control settles 20 to 25 ns after a step, so each segment counts its
# last KP_COUNT; the first segment is KP_START long, past the fastest drift of the floating band plates
KP_STEP = 0.05
KP_START = 100e-9
KP_SEGMENT = 50e-9
KP_COUNT = 25e-9
KP_LEVELS = (0.0, KP_STEP, -KP_STEP, 0.0)
SUPPLY_SWING = 0.05
# the N whose operating points the model's k_p comes from, the lowest and highest, where the whole band table
# is measured
GAIN_DIVIDES = (8, 16)
TRIMS = 16
WTRIM = 1
PROBE_RANGE = 256e-12
PROBE_STEPS = 10
DONE = "params_done"
# bands beyond those nearest the outer ratios whose whole curves a partial table keeps
BAND_MARGIN = 3

KIT_DEVICE = re.compile(r"^sky130_fd_pr__([np]fet|cap_mim)", re.I)
FET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet", re.I)
JUNCTION = ("ad", "as", "pd", "ps")
PROBE = re.compile(r"^\s*probe\s+(\w+)\s+(\S+)\s+(\S+)\s*$")
FATAL = re.compile(r"(?i)\b(fatal|aborted|singular matrix|timestep too small|no such vector|"
                   r"unknown subckt|could not find|error)\b")

# the state each sampler gives when fb is far early; it flips once as fb moves later
SAMPLERS = {"bb_late": 0, "win_early": 1, "win_late": 0}


class MissingFigure(SimulationFailed):
    """A figure that a deck should have printed is missing, garbled or out of range."""


# log and figure helpers

def check_log(name, code, log):
    """Raise unless ngspice exited cleanly, printed no fatal line and reached the end of its script."""
    fatal = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if code != 0 or fatal:
        raise SimulationFailed(f"{name}: exit {code}; {' / '.join(fatal[:3])}")
    if not any(line.strip() == DONE for line in log.splitlines()):
        raise SimulationFailed(f"{name}: log ends before the script did")
    return log


def probes(log):
    """{sampler: [(delay, state), ...]} from the "probe NAME DELAY STATE" lines of a search."""
    found = {}
    for line in log.splitlines():
        match = PROBE.match(line)
        if not match:
            continue
        name, delay, state = match.groups()
        try:
            found.setdefault(name, []).append((float(delay), int(float(state))))
        except ValueError as error:
            raise MissingFigure(f"garbled probe line {line.strip()!r}") from error
    return found


def bisect(decide, low, high, steps, low_state):
    """Bracket of the flip of a one-step function by a fixed count of halvings.

    decide(x) gives the state at x; low_state is its state below the flip. Returns (low, high).
    A bracket that never left one end of the range means no flip inside it, which raises.
    """
    start, stop = low, high
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle) == low_state:
            low = middle
        else:
            high = middle
    if low == start or high == stop:
        raise MissingFigure(f"no flip between {start:g} and {stop:g}")
    return low, high


def flip(records, low, high, steps, low_state):
    """Flip point (midpoint of the last bracket) from the probes a deck's search logged.

    The probes must be exactly those that bisect would have made from the same decisions.
    """
    if len(records) != steps:
        raise MissingFigure(f"{len(records)} probes, {steps} expected")
    logged = iter(records)

    def replay(delay):
        at, state = next(logged)
        if not math.isclose(at, delay, rel_tol=0, abs_tol=1e-15):
            raise MissingFigure(f"probe at {at:g} s where the search goes to {delay:g} s")
        if state not in (0, 1):
            raise MissingFigure(f"probe state {state}")
        return state

    bracket = bisect(replay, low, high, steps, low_state)
    return sum(bracket) / 2


def segment_frequencies(times, edges, count=COUNT_PERIODS, settle=SETTLE_PERIODS):
    """Frequency in each segment (start, stop) from its last count periods.

    A segment needs settle periods more than count before those, so that the ring has settled.
    """
    edges = np.asarray(edges, dtype=float)
    result = []
    for start, stop in times:
        inside = edges[(edges > start) & (edges <= stop)]
        if inside.size < count + settle + 1:
            raise MissingFigure(f"{inside.size} ring edges between {start:g} and {stop:g} s, "
                                f"{count + settle + 1} needed")
        last = inside[-(count + 1):]
        result.append(float(count / (last[-1] - last[0])))
    return result


def last_before(edges, time):
    """The last edge strictly before time."""
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges < time]
    if earlier.size == 0:
        raise MissingFigure(f"no edge before {time:g} s")
    return float(earlier[-1])


def chain_delay(chain, edge_index=-1):
    """Delay from the first node's edge to the last node's, tracing each hop to the last input edge before it.

    chain is a list of rising-edge arrays, input first; edge_index picks the output edge.
    """
    output = np.asarray(chain[-1], dtype=float)
    if output.size == 0:
        raise MissingFigure("no output edge")
    time = float(output[edge_index])
    end = time
    for edges in reversed(chain[:-1]):
        time = last_before(edges, time)
    return end - time


# decks

def _includes(ctx):
    return "\n".join(f".include {path}" for path in ctx.includes())


def _digital(pins):
    """Each control pin as a level (0 or 1) source times the supply, so pins follow vdd."""
    lines = []
    for pin in pins:
        source = "pwl(0 0 1 0)" if pin.startswith("band") else "0"
        lines.append(f"v{pin}_level {pin}_level 0 {source}")
        lines.append(f"b{pin} {pin} 0 v = v(vdd)*v({pin}_level)")
    return "\n".join(lines)


def _pwl(points):
    return " ".join(f"{time:.6g} {value}" for time, value in points)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _instance(words):
    """(name, nets, model, {parameter: text}) of a kit transistor or MIM capacitor line, else None."""
    if not words or words[0][0] not in "xX":
        return None
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            return None
        if KIT_DEVICE.match(word):
            values = dict(pair.split("=", 1) for pair in words[index + 1:] if "=" in pair)
            if len(values) != len(words) - index - 1:
                return None
            return words[0], words[1:index], word, {key.lower(): value for key, value in values.items()}
    return None


def merge_mirrored(text):
    """The netlist with the parallel copies of a kit transistor or MIM capacitor in one subcircuit as one
    instance with mult and m set to their count.

    Transistor copies may have drain and source swapped and junctions of their own size: the extracted
    ring shares diffusion between neighbours. The junction charge and current of a copy are linear in its
    areas and perimeters, so the instance takes their mean, oriented to its own drain and source. Copies
    with a perimeter under the width, where the kit's junction model bends, and lone devices stay as written.
    """
    groups, out = {}, []
    for line in _logical_lines(text):
        words = line.split("$")[0].split()
        if words and words[0].lower() in (".subckt", ".ends"):
            groups = {}
        found = _instance(words)
        if found is None:
            out.append(line)
            continue
        name, nets, model, values = found
        try:
            count = float(values.pop("m", values.pop("mult", "1")))
            junction = {key: float(values.pop(key, "0")) for key in JUNCTION}
            width = float(values.get("w", "nan"))
        except ValueError:
            out.append(line)
            continue
        transistor = FET_MODEL.match(model) is not None
        if transistor and len(nets) == 4:
            drain, gate, source, body = nets
            if source < drain:
                drain, source = source, drain
                junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
            nets = [drain, gate, source, body]
            if not min(junction["pd"], junction["ps"]) > width:
                out.append(line)
                continue
        elif any(junction.values()):
            out.append(line)
            continue
        key = (" ".join(nets), model, tuple(sorted(values.items())))
        if key not in groups:
            groups[key] = {"line": line, "copies": 0, "count": 0.0, "junction": dict.fromkeys(JUNCTION, 0.0),
                           "words": [name, *nets, model, *(f"{k}={v}" for k, v in values.items())],
                           "transistor": transistor}
            out.append(groups[key])
        group = groups[key]
        group["copies"] += 1
        group["count"] += count
        for k, v in junction.items():
            group["junction"][k] += v * count
    lines = []
    for entry in out:
        if isinstance(entry, dict) and entry["copies"] == 1:
            entry = entry["line"]
        elif isinstance(entry, dict):
            count, words = entry["count"], list(entry["words"])
            if entry["transistor"]:
                words += [f"{k}={entry['junction'][k] / count:.12g}" for k in JUNCTION]
            words += [f"mult={count:g}", f"m={count:g}"]
            entry = " ".join(words)
        lines.append(entry)
    return "\n".join(lines) + "\n"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$", re.I)


def spice_number(text):
    """A SPICE number with its scale letter: 650000u is 0.65."""
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def device_totals(text):
    """Kit device totals of a netlist: W·m of each transistor kind between each pair of nets, its junction
    areas and perimeters on each net, and MIM area·m between each pair of plates, by subcircuit."""
    totals, cell = {}, None

    def add(key, value):
        totals[key] = totals.get(key, 0.0) + value

    for line in _logical_lines(text):
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        found = _instance(words)
        if found is None:
            continue
        _, nets, model, values = found
        values = {key: spice_number(value) for key, value in values.items()}
        count = values.get("m", values.get("mult", 1.0))
        if FET_MODEL.match(model):
            drain, gate, source, body = nets
            kind = (cell, model, values["l"], gate, body)
            add(("w", *kind, frozenset((drain, source))), values["w"] * count)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                add(("area", cell, model, net), values.get(area, 0.0) * count)
                add(("perimeter", cell, model, net), values.get(perimeter, 0.0) * count)
        else:
            add(("mim", cell, model, *nets), values["w"] * values["l"] * count)
    return totals


def merged(text):
    """merge_mirrored's netlist, which must keep every device total of text."""
    result = merge_mirrored(text)
    before, after = device_totals(text), device_totals(result)
    changed = [key for key in before.keys() | after.keys()
               if not math.isclose(before.get(key, 0.0), after.get(key, 0.0), rel_tol=1e-9, abs_tol=1e-12)]
    if changed:
        raise SimulationFailed(f"merging parallel devices changes a device total: {sorted(map(str, changed))[:3]}")
    return result


def lean(ctx):
    """ctx with its netlist's parallel device copies merged, written into ctx's folder."""
    child = copy.copy(ctx)
    child.netlist = Path(ctx.folder) / "cells_merged.spice"
    child.netlist.write_text(merged(Path(ctx.netlist).read_text()))
    return child


# vtoi and idac into the ring, which starts when its enable rises, with its loads
RUNNING_RING = """\
xvtoi vp vref ictl ngm vdd 0 vtoi
{digital}
xidac code0 code1 code2 code3 code4 code5 code6 code7 ictl nflat vdd 0 idac

* the ring starts from the operating point when its enable rises
vring_start ring_start 0 pwl(0 0 0.2n 0 0.25n 1)
bring_en ring_en 0 v = v(vdd)*v(ring_start)
xring ictl band0 band1 band2 band3 band4 ring_en osc vdd 0 ring

* osc loads: kit inverters for the input gates of outbuf and the divider
xoutbuf_in osc 0 0 vdd vdd osc_outbuf sky130_fd_sc_hd__inv_1
xdivider_in osc 0 0 vdd vdd osc_divider sky130_fd_sc_hd__inv_1
cdivider_in osc_divider 0 4f
"""

OSCILLATOR = """\
vdd vdd 0 {{vdd}}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias

* vp follows vref, offset by vdvp
evp vp_follow 0 vref 0 1
vdvp vp vp_follow pwl(0 0 1 0)
""" + RUNNING_RING


def driver(net, source):
    """net driven from a source through 50 ohm and two kit inverters, as a clock pin is."""
    return "\n".join([f"v{net}_src {net}_src 0 {source}", f"r{net}_src {net}_src {net}_drive 50",
                      f"x{net}_mid {net}_drive 0 0 vdd vdd {net}_mid sky130_fd_sc_hd__inv_2",
                      f"x{net}_out {net}_mid 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_2"])


def oscillator_deck(ctx, title, runs, options=()):
    """Ring, idac, vtoi and bias; runs is a list of control-line lists, one a transient."""
    digital = _digital([f"code{index}" for index in range(8)] + [f"band{index}" for index in range(5)])
    lines = [title, _includes(ctx), OSCILLATOR.format(digital=digital), ".control", "set num_threads=1",
             *options, "save v(osc)"]
    for run in runs:
        lines += run
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


# klu gives the same waves as the default solver on these decks, in less time
SOLVER = ("option klu",)


def tmax_for(frequency):
    return 1.0 / (STEPS_PER_CYCLE * frequency)


def run(ctx, name, text):
    (ctx.folder / f"{name}.sp").write_text(text)
    code, log = deck.run_ngspice(f"{name}.sp", ctx.folder)
    return check_log(name, code, log)


def ring_edges(ctx, name):
    try:
        plot = raw.read_last(ctx.folder / f"{name}.raw")
        return waves.edges(plot["time"], plot["v(osc)"], ctx.vdd / 2, hysteresis=0.1 * ctx.vdd)
    except (raw.RawFileError, KeyError, waves.MeasureError) as error:
        raise MissingFigure(f"{name}: {error}") from error


def pin_lines(code, band, bands=None):
    """Control lines that set the code and the band pins; bands is a pwl per band bit, else band holds."""
    lines = [f"alter vcode{index}_level dc = {(code >> index) & 1}" for index in range(8)]
    for index in range(5):
        level = (band >> index) & 1
        points = bands[index] if bands else [(0.0, level), (1.0, level)]
        lines.append(f"alter @vband{index}_level[pwl] = [ {_pwl(points)} ]")
    return lines


def band_run(name, band, code, tstop, tmax, vdvp=0.0, vdd=None, bands=None):
    """Control lines of one transient at a code; bands is a pwl per band bit, else band holds; vdvp is
    vp - vref, a level or a pwl of (time, volts)."""
    lines = pin_lines(code, band, bands)
    steps = vdvp if isinstance(vdvp, (list, tuple)) else [(0.0, vdvp), (1.0, vdvp)]
    lines.append(f"alter @vdvp[pwl] = [ {_pwl(steps)} ]")
    if vdd is not None:
        lines.append(f"alter vdd dc = {vdd}")
    lines += [f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}", f"write {name}.raw v(osc)", "destroy all"]
    return lines


def estimate_ring(ctx):
    """Rough frequencies of bands 0 and 31 at codes 0 and 255, which size the tuning runs."""
    ctx = lean(ctx)
    names = {}
    runs = []
    for band, stop, tmax in ((0, START_NS * 1e-9, 20e-12), (BANDS - 1, 3 * START_NS * 1e-9, 40e-12)):
        for code in (0, 255):
            name = f"estimate_b{band}_c{code}"
            names[(band, code)] = (name, stop)
            runs.append(band_run(name, band, code, stop, tmax))
    run(ctx, "ring_estimate", oscillator_deck(ctx, "ring frequency estimate", runs, SOLVER))
    found = {}
    for key, (name, stop) in names.items():
        edges = ring_edges(ctx, name)
        found[key] = segment_frequencies([(5e-9, stop)], edges, count=2, settle=0)[0]
    return found


class RingGuess:
    """f(band, code) ~ f(0, code)/(1 + k·band), the codes between 0 and 255 taken linearly."""

    def __init__(self, estimate):
        self.top = {code: estimate[(0, code)] for code in (0, 255)}
        self.slope = {code: (estimate[(0, code)] / estimate[(BANDS - 1, code)] - 1) / (BANDS - 1)
                      for code in (0, 255)}

    def __call__(self, band, code):
        share = code / 255
        top = self.top[0] + share * (self.top[255] - self.top[0])
        slope = self.slope[0] + share * (self.slope[255] - self.slope[0])
        return top / (1 + slope * band)


def band_sweep(guess, bands, code, name, vdvp=0.0):
    """(control lines of one transient that steps through bands at code, the segment of each band), each band
    for its share of periods as the guess sizes it; k_p stays under 0.4 /V, which bounds the frequency."""
    scale = 1 + 0.4 * vdvp if vdvp < 0 else 1.0
    segments, time = [], 0.0
    for band in bands:
        length = SEGMENT_PERIODS / (0.97 * scale * guess(band, code))
        if band == bands[0]:
            length += START_NS * 1e-9
        segments.append((time, time + length))
        time += length
    pwl = []
    for index in range(5):
        points = [(0.0, (bands[0] >> index) & 1)]
        for band, (start, _) in zip(bands[1:], segments[1:]):
            level = (band >> index) & 1
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + 20e-12, level)]
        points.append((time + 1e-9, points[-1][1]))
        pwl.append(points)
    fastest = 1.05 * guess(bands[0], code) * (1 + 0.4 * max(vdvp, 0.0))
    return band_run(name, bands[0], code, time, tmax_for(fastest), vdvp=vdvp, bands=pwl), segments


def tune(ctx, guess, codes=RING_CODES, vdvp=0.0):
    """ring_hz[band][code index], each code in groups of GROUP bands swept in one transient.

    vdvp offsets vp from vref; k_p stays under 0.4 /V, which bounds the frequency for the guess.
    """
    ctx = lean(ctx)
    tag = "" if vdvp == 0 else f"_{'m' if vdvp < 0 else 'p'}{abs(vdvp) * 1000:.0f}"
    runs, plans = [], []
    for code in codes:
        for first in range(0, BANDS, GROUP):
            bands = list(range(first, first + GROUP))
            name = f"tune_c{code}_b{first}{tag}"
            lines, segments = band_sweep(guess, bands, code, name, vdvp)
            runs.append(lines)
            plans.append((code, bands, name, segments))
    codes_text = ", ".join(str(code) for code in codes)
    run(ctx, f"ring_tuning{tag}", oscillator_deck(ctx, f"ring tuning, every band at codes {codes_text}", runs,
                                                  SOLVER))

    table = [[None] * len(codes) for _ in range(BANDS)]
    for code, bands, name, segments in plans:
        frequencies = segment_frequencies(segments, ring_edges(ctx, name))
        for band, frequency in zip(bands, frequencies):
            table[band][list(codes).index(code)] = frequency
    return table


def sweep(ctx, guess, plan, name, title):
    """{(band, code): Hz} from one deck of band sweeps; plan lists (code, bands), bands the first of a group.

    A sweep that stops early keeps the segments of the whole group's sweep.
    """
    ctx = lean(ctx)
    runs, plans = [], []
    for code, bands in plan:
        if bands[0] % GROUP or any(second != first + 1 for first, second in zip(bands, bands[1:])):
            raise ValueError(f"bands {bands} do not start a group of {GROUP}")
        sweep_name = f"tune_c{code}_b{bands[0]}"
        lines, segments = band_sweep(guess, bands, code, sweep_name)
        runs.append(lines)
        plans.append((code, bands, sweep_name, segments))
    run(ctx, name, oscillator_deck(ctx, title, runs, SOLVER))
    found = {}
    for code, bands, sweep_name, segments in plans:
        for band, frequency in zip(bands, segment_frequencies(segments, ring_edges(ctx, sweep_name))):
            found[(band, code)] = frequency
    return found


def curve_bands(column, divides, margin=BAND_MARGIN):
    """Bands from the one nearest the highest N fref to the one nearest the lowest, margin more each side;
    column is every band's frequency at code 128."""
    if len(column) != BANDS:
        raise MissingFigure(f"{len(column)} bands at code 128, {BANDS} expected")
    ends = [min(range(BANDS), key=lambda band: (abs(column[band] - divide * FREF), band))
            for divide in (max(divides), min(divides))]
    return list(range(max(min(ends) - margin, 0), min(max(ends) + margin, BANDS - 1) + 1))


def tune_bands(ctx, guess, divides, margin=BAND_MARGIN):
    """ring_hz[band][code index] with code 128 in every band, codes 0 and 255 in the bands of curve_bands and
    the bands before them in their groups, None elsewhere.

    Each group runs the segments it has in tune, stopping after its last band that is needed.
    """
    groups = [list(range(first, first + GROUP)) for first in range(0, BANDS, GROUP)]
    column = sweep(ctx, guess, [(128, bands) for bands in groups], "ring_tuning_c128",
                   "ring tuning, every band at code 128")
    whole = curve_bands([column[(band, 128)] for band in range(BANDS)], divides, margin)
    plan = []
    for code in (0, 255):
        for bands in groups:
            if bands[0] <= whole[-1] and bands[-1] >= whole[0]:
                plan.append((code, [band for band in bands if band <= whole[-1]]))
    ends = sweep(ctx, guess, plan, "ring_tuning_ends",
                 f"ring tuning, bands {plan[0][1][0]} to {whole[-1]} at codes 0 and 255")
    found = {**column, **ends}
    return [[found.get((band, code)) for code in RING_CODES] for band in range(BANDS)]


def nearest_band(table, target):
    column = RING_CODES.index(128)
    return min(range(BANDS), key=lambda band: (abs(table[band][column] - target), band))


def vp_steps(levels=KP_LEVELS, start=KP_START, segment=KP_SEGMENT, edge=0.5e-9):
    """(pwl of vp - vref, the counting window of each level): levels after a first segment of start."""
    points, windows, time = [(0.0, levels[0])], [], 0.0
    for index, level in enumerate(levels):
        if index:
            points += [(time, points[-1][1]), (time + edge, level)]
        time += start if index == 0 else segment
        windows.append((time - KP_COUNT, time))
    points.append((time + 1e-9, levels[-1]))
    return points, windows


def window_frequency(edges, start, stop):
    """Mean frequency of the ring edges between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MissingFigure(f"{inside.size} ring edges between {start:g} and {stop:g} s, 3 needed")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def slope_at_vref(before, up, down, after, step=KP_STEP):
    """k_p (1/V) at vp = vref from the levels 0, +step, -step, 0 in equal segments; the ring's slow drift
    (about 0.1% over the run, from its floating band plates) is taken as linear over the four and removed."""
    if not min(before, up, down, after) > 0:
        raise MissingFigure(f"ring frequencies {before:g}, {up:g}, {down:g}, {after:g} Hz")
    drift = (after - before) / 3
    gain = (up - down + drift) / (2 * step * before)
    if not gain > 0:
        raise MissingFigure(f"the ring's frequency does not rise with vp: k_p {gain:g} /V")
    return float(gain)


def kp_run(name, band, code, frequency):
    """Control lines of the k_p run of band at code, frequency its guess at vp = vref."""
    points, windows = vp_steps()
    fastest = frequency * (1 + 0.4 * KP_STEP)
    return band_run(name, band, code, windows[-1][1] + 1e-9, tmax_for(fastest), points), windows


def kp_from_edges(edges, windows):
    return slope_at_vref(*(window_frequency(edges, *window) for window in windows))


def lock_code(row, target):
    """Code (0 to 255) where the ring runs at target with vp at vref, between the table's measured codes
    taken linearly; row is one band's entries at RING_CODES."""
    points = [(code, frequency) for code, frequency in zip(RING_CODES, row) if frequency is not None]
    if len(points) < 2:
        raise MissingFigure(f"{len(points)} measured codes, 2 needed for a lock code")
    codes, frequencies = zip(*points)
    return int(round(float(np.clip(np.interp(target, frequencies, codes), 0, 255))))


def operating_kp(ctx, band, code, frequency):
    """k_p (1/V) of band at code from one kp_run on the oscillator deck; frequency guesses the ring's."""
    ctx = lean(ctx)
    lines, windows = kp_run("kp_tuned", band, code, frequency)
    run(ctx, "ring_kp", oscillator_deck(ctx, f"ring k_p at vp = vref, band {band} code {code}", [lines], SOLVER))
    return kp_from_edges(ring_edges(ctx, "kp_tuned"), windows)


def operating_points(table, divides):
    """(divide, band, code) of each N: the band nearest N fref at code 128, as band search keeps it, and the
    code where that band runs at N fref with vp at vref."""
    points = []
    for divide in divides:
        band = nearest_band(table, divide * FREF)
        points.append((divide, band, lock_code(table[band], divide * FREF)))
    return points


def gains(ctx, table, divides=(8, 16)):
    """k_p at the operating point of each N in divides, one run each (kp_run), and the supply gain in the
    highest N's band: ([(divide, band, code)], [k_p], supply gain, that band).

    The supply runs start from their own operating points, vdd +- SUPPLY_SWING with the bias block, vref and
    vp following the supply. The frequency with vp at vref, which only scales the supply gain, is the table's
    at code 128.
    """
    ctx = lean(ctx)
    points = operating_points(table, divides)
    fast_band = nearest_band(table, max(divides) * FREF)
    column = RING_CODES.index(128)
    runs, plans = [], []
    for divide, band, code in points:
        name = f"kp_n{divide}_b{band}"
        lines, windows = kp_run(name, band, code, divide * FREF)
        runs.append(lines)
        plans.append((name, windows))
    supply = []
    for vdd in (ctx.vdd - SUPPLY_SWING, ctx.vdd + SUPPLY_SWING):
        name = f"supply_b{fast_band}_{vdd * 1000:.0f}mv"
        guess = table[fast_band][column]
        tstop = START_NS * 1e-9 + (SEGMENT_PERIODS + 4) / guess
        # a step for a ring up to 12% faster than the table's
        runs.append(band_run(name, fast_band, 128, tstop, tmax_for(1.12 * guess), 0.0, vdd))
        supply.append((name, tstop))
    run(ctx, "ring_gains", oscillator_deck(ctx, "ring gains against vp at the operating points and vdd", runs,
                                           SOLVER))

    kp = [kp_from_edges(ring_edges(ctx, name), windows) for name, windows in plans]
    low, high = (segment_frequencies([(START_NS * 1e-9, tstop)], ring_edges(ctx, name))[0]
                 for name, tstop in supply)
    base = table[fast_band][column]
    return points, kp, (high - low) / (2 * SUPPLY_SWING * base), fast_band


# the proportional correction on the pll's own blocks: a kick of fb in one reference cycle, late in one run and
# early in the other; the ring's edges from KICK_FROM to KICK_TO after it differ by the loop gain times twice
# the kick. Kicks under 100 ps drown in the two runs' own phase difference, which their different time steps
# leave over 100 ns (run proportional-kick); 200 ps moves vp by about 25 mV, within k_p's linear range
KICK = 200e-12
KICK_CYCLE = 3
KICK_FROM = 60e-9
KICK_TO = 110e-9
KICK_START = 2e-9
KICK_EDGE = 50e-12

PROPORTIONAL = """\
vdd vdd 0 {{vdd}}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias

* ref and fb from sources with real edges, each through the same two kit inverters, so that the pfd sees
* them together but in the kicked cycle; the samplers' pins load both
""" + driver("ref", "pwl(0 0 1 0)") + "\n" + driver("fb", "pwl(0 0 1 0)") + """
cbbpd_ref ref 0 30f
cbbpd_fb fb 0 30f

* detector, pump at the band's trim, filter to vref, vtoi and idac into the running ring
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 vdd vp ngm nflat pflat vdd 0 cp
xlpf vp vref vdd 0 lpf
""" + RUNNING_RING


def clock_points(vdd, cycles, shift=0.0, kicked=None, start=KICK_START, edge=KICK_EDGE):
    """pwl points of a clock at FREF, half high, from start; the rising edge of cycle kicked moves by shift."""
    period = 1 / FREF
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = start + cycle * period + (shift if cycle == kicked else 0.0)
        fall = start + cycle * period + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return points


def kick_run(name, band, code, trim, frequency, vdd, shift):
    """Control lines of one run with fb's edge in cycle KICK_CYCLE moved by shift."""
    kicked = KICK_START + KICK_CYCLE / FREF
    stop = kicked + KICK_TO + 1e-9
    cycles = int(stop * FREF) + 2
    lines = pin_lines(code, band) + [f"alter vtrim{index}_level dc = {(trim >> index) & 1}" for index in range(4)]
    lines += [f"alter @vref_src[pwl] = [ {_pwl(clock_points(vdd, cycles))} ]",
              f"alter @vfb_src[pwl] = [ {_pwl(clock_points(vdd, cycles, shift, KICK_CYCLE))} ]",
              f"tran {tmax_for(1.05 * frequency):.4g} {stop:.6g} 0 {tmax_for(1.05 * frequency):.4g}",
              f"write {name}.raw v(osc)", "destroy all"]
    return lines, kicked


def kick_gain(late, early, kicked, shift=KICK):
    """Loop gain from the ring edges of the late and the early run: fb late raises vp, so the late run's
    edges come earlier, by the gain times the kick, and the early run's later by as much."""
    late, early = np.asarray(late, dtype=float), np.asarray(early, dtype=float)
    counted = early[(early >= kicked + KICK_FROM) & (early <= kicked + KICK_TO)]
    if counted.size < 10 or late.size == 0:
        raise MissingFigure(f"{counted.size} ring edges {KICK_FROM * 1e9:.0f} to {KICK_TO * 1e9:.0f} ns after "
                            "the kick, 10 needed")
    paired = late[np.abs(late[:, None] - counted[None, :]).argmin(axis=0)]
    gain = float(np.mean(counted - paired) / (2 * shift))
    if not gain > 0:
        raise MissingFigure(f"the kick moves the ring the wrong way: gain {gain:g}")
    return gain


def proportional(ctx, points):
    """The loop gain a = Icp R k_p measured on the pll's own bias, pfd, pump, filter, vtoi, idac and ring, at each
    of points (name, band, code, trim, the ring's frequency): one run with fb KICK late in one cycle, one with it
    KICK early."""
    ctx = lean(ctx)
    pins = [f"code{index}" for index in range(8)] + [f"trim{index}" for index in range(4)]
    digital = _digital(pins + [f"band{index}" for index in range(5)])
    runs, plans = [], []
    for name, band, code, trim, frequency in points:
        late, kicked = kick_run(f"{name}_late", band, code, trim, frequency, ctx.vdd, KICK)
        early, _ = kick_run(f"{name}_early", band, code, trim, frequency, ctx.vdd, -KICK)
        runs += [late, early]
        plans.append((name, kicked))
    lines = ["proportional correction after a kick of fb", _includes(ctx), PROPORTIONAL.format(digital=digital),
             ".control", "set num_threads=1", *SOLVER, "save v(osc)"]
    for lines_of_run in runs:
        lines += lines_of_run
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    run(ctx, "proportional", "\n".join(lines))
    return [kick_gain(ring_edges(ctx, f"{name}_late"), ring_edges(ctx, f"{name}_early"), kicked)
            for name, kicked in plans]


PUMP = """\
vdd vdd 0 {vdd}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias

* pump with its switches held, vp held at vref
* a dc sweep of state steps trim = floor(state/3) and idle, up, down = state mod 3
evp vp_follow 0 vref 0 1
vvp vp vp_follow 0
vstate state 0 0
btrim trim_value 0 v = floor(v(state)/3 + 1e-3)
bmode mode 0 v = v(state) - 3*v(trim_value)
bup up 0 v = {vdd}*v(mode)*(2 - v(mode))
bupb upb 0 v = {vdd}*(1 - v(mode)*(2 - v(mode)))
bdn dn 0 v = {vdd}*v(mode)*(v(mode) - 1)/2
bdnb dnb 0 v = {vdd}*(1 - v(mode)*(v(mode) - 1)/2)
btrim0 trim0 0 v = {vdd}*(floor(v(trim_value) + 1e-3) - 2*floor(v(trim_value)/2 + 1e-3))
btrim1 trim1 0 v = {vdd}*(floor(v(trim_value)/2 + 1e-3) - 2*floor(v(trim_value)/4 + 1e-3))
btrim2 trim2 0 v = {vdd}*(floor(v(trim_value)/4 + 1e-3) - 2*floor(v(trim_value)/8 + 1e-3))
btrim3 trim3 0 v = {vdd}*(floor(v(trim_value)/8 + 1e-3) - 2*floor(v(trim_value)/16 + 1e-3))
xcp up upb dn dnb trim0 trim1 trim2 trim3 vdd vp ngm nflat pflat vdd 0 cp

* lpf alone, its vref side an ac ground at the bias's vref
elpf_ref lpf_ref 0 vref 0 1
vlpf lpf_vp lpf_ref dc 0 ac 1
xlpf lpf_vp lpf_ref vdd 0 lpf
"""

TIMING = """\
vdd vdd 0 {{vdd}}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias

* pfd driven by coincident edges through refbufs, the pump at trim 8 as its load
vref_src ref_src 0 pwl(0 0 1n 0 1.05n {{vdd}} 3n {{vdd}} 3.05n 0 6n 0 6.05n {{vdd}} 8n {{vdd}} 8.05n 0)
vfb_src fb_src 0 pwl(0 0 1n 0 1.05n {{vdd}} 3n {{vdd}} 3.05n 0 6n 0 6.05n {{vdd}} 8n {{vdd}} 8.05n 0)
rref_src ref_src ref_in 50
rfb_src fb_src fb_in 50
xrefbuf ref_in ref vdd 0 refbuf
xfbbuf fb_in fb vdd 0 refbuf
cbbpd_ref ref 0 30f
cbbpd_fb fb 0 30f
xpfd ref fb pfd_up pfd_upb pfd_dn pfd_dnb vdd 0 pfd
xcp_load pfd_up pfd_upb pfd_dn pfd_dnb 0 0 0 vdd vdd load_vp ngm nflat pflat vdd 0 cp
evp_load load_vp 0 vref 0 1

* divider at n = 16 from an 800 mhz osc through two kit inverters as from the ring, reloaded at 2 ns
vosc_src osc_src 0 pulse(0 {{vdd}} 0 50p 50p {half_period} {period})
rosc_src osc_src osc_in 50
xosc_mid osc_in 0 0 vdd vdd osc_mid sky130_fd_sc_hd__inv_1
xosc_out osc_mid 0 0 vdd vdd osc sky130_fd_sc_hd__inv_1
xoutbuf osc 0 clk_out vdd 0 outbuf
vreload reload 0 pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0)
xdivider osc 0 0 0 0 0 reload fb_div vdd 0 divider
* fb loads: pfd clock, samplers, route
xfb_pfd fb_div 0 0 vdd vdd fb_pfd sky130_fd_sc_hd__inv_1
xfb_bbpd fb_div 0 0 vdd vdd fb_bbpd sky130_fd_sc_hd__inv_2
cw_fb fb_div 0 10f
""" + fb_tap("fb_div") + fb_tap("fb")

DIVIDER_NODES = ["osc", "xdivider.ck", "xdivider.o0", "xdivider.o1", "xdivider.o2", "xdivider.o3", "fb_div"]
DIVIDER_PERIOD = 1.25e-9
LPF_HIGH = 10e6
# the reset pulse after 6 ns and the first fb edge are over by 8 ns at every corner
TIMING_STOP = 8e-9


def pump_deck(ctx):
    lines = [
        "pump currents and lpf", _includes(ctx), PUMP,
        ".control", "set num_threads=1",
        f"dc vstate 0 {3 * TRIMS - 1} 1", "write pump_dc.raw i(vvp) v(vref)", "destroy all",
        "ac lin 1 1k 1k", "write lpf_low.raw i(vlpf)", "destroy all",
        f"ac lin 1 {LPF_HIGH:g} {LPF_HIGH:g}", "write lpf_high.raw i(vlpf)", "destroy all",
        f"echo {DONE}", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def timing_deck(ctx):
    half = DIVIDER_PERIOD / 2 - 50e-12
    nodes = " ".join(f"v({node})" for node in DIVIDER_NODES)
    lines = [
        "pfd reset pulse and divider delay", _includes(ctx),
        TIMING.format(half_period=f"{half:.4g}", period=f"{DIVIDER_PERIOD:.4g}"),
        ".control", "set num_threads=1", f"save v(pfd_up) v(pfd_dn) {nodes}",
        *SOLVER, f"tran 10p {TIMING_STOP:.4g} 0 25p", f"write timing.raw v(pfd_up) v(pfd_dn) {nodes}",
        f"echo {DONE}", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def pump(ctx):
    run(ctx, "pump", pump_deck(ctx))
    run(ctx, "timing", timing_deck(ctx))
    half = ctx.vdd / 2
    try:
        sweep = raw.read_last(ctx.folder / "pump_dc.raw")
        current = np.asarray(sweep["i(vvp)"], dtype=float)
        vref = float(sweep["v(vref)"][0])
        admittance = [complex(-raw.read_last(ctx.folder / f"lpf_{name}.raw")["i(vlpf)"][0])
                      for name in ("low", "high")]
        plot = raw.read_last(ctx.folder / "timing.raw")
        time = plot["time"]
        reset = reset_pulse(time, plot["v(pfd_up)"], plot["v(pfd_dn)"], half, after=5e-9)
        chain = [waves.edges(time, plot[f"v({node})"], half, hysteresis=0.1 * ctx.vdd) for node in DIVIDER_NODES]
    except (raw.RawFileError, KeyError, IndexError, waves.MeasureError) as error:
        raise MissingFigure(f"pump: {error}") from error
    if current.shape != (3 * TRIMS,) or not np.all(np.isfinite(current)):
        raise MissingFigure(f"pump sweep has {current.shape} points")

    # the idle current of each trim is the baseline of its up and down currents
    idle, on_up, on_down = current[0::3], current[1::3], current[2::3]
    return dict(vref=vref, icp_up_a=[float(value) for value in on_up - idle],
                icp_dn_a=[float(value) for value in idle - on_down], t_reset_s=float(reset),
                r_ohm=float(1 / admittance[0].real), c2_f=float(admittance[1].imag / (2 * math.pi * LPF_HIGH)),
                t_div_s=float(chain_delay(chain, 0)))


def reset_pulse(time, up, down, level, after):
    """Time both up and down are high after coincident edges: the first fall less the last rise."""
    rises = [waves.crossings(time, wave, level, rising=True) for wave in (up, down)]
    falls = [waves.crossings(time, wave, level, rising=False) for wave in (up, down)]
    starts = []
    for edges in rises:
        edges = edges[edges > after]
        if edges.size == 0:
            raise MissingFigure(f"no pfd pulse after {after:g} s")
        starts.append(edges[0])
    start = max(starts)
    ends = []
    for edges in falls:
        edges = edges[edges > start]
        if edges.size == 0:
            raise MissingFigure("pfd pulse does not end")
        ends.append(edges[0])
    return min(ends) - start


SAMPLER_DECK = """\
vdd vdd 0 {{vdd}}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias

* ref through refbuf, fb through two kit inverters, each with a pfd flip-flop load
vref_src ref_src 0 pwl(0 0 {edge:.4g} 0 {edge_end:.4g} {{vdd}})
rref_src ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
xref_load ref vdd vdd 0 0 vdd vdd ref_flop sky130_fd_sc_hd__dfrtp_1
vfb_src fb_src 0 pwl(0 0 {edge:.4g} 0 {edge_end:.4g} {{vdd}})
rfb_src fb_src fb_drive 50
xfb_mid fb_drive 0 0 vdd vdd fb_mid sky130_fd_sc_hd__inv_2
xfb_out fb_mid 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
xfb_load fb vdd vdd 0 0 vdd vdd fb_flop sky130_fd_sc_hd__dfrtp_1

vwtrim0 wtrim0 0 {wtrim0}
vwtrim1 wtrim1 0 {wtrim1}
xbbpd ref fb wtrim0 wtrim1 bb_late win_early win_late nflat pflat vdd 0 bbpd
xbb_load bb_late 0 0 vdd vdd bb_late_load sky130_fd_sc_hd__inv_1
xearly_load win_early 0 0 vdd vdd win_early_load sky130_fd_sc_hd__inv_1
xlate_load win_late 0 0 vdd vdd win_late_load sky130_fd_sc_hd__inv_1
""" + fb_tap("fb")
SAMPLER_EDGE = 0.3e-9
SAMPLER_STOP = 1.35e-9
SAMPLER_TMAX = 4e-12


def sampler_deck(ctx):
    edge, rise = SAMPLER_EDGE, 50e-12
    lines = [
        "bbpd sampler flips at the default window trim", _includes(ctx),
        SAMPLER_DECK.format(edge=edge, edge_end=edge + rise, wtrim0=ctx.vdd * (WTRIM & 1),
                            wtrim1=ctx.vdd * (WTRIM >> 1)),
        ".control", "set num_threads=1", "option noinit",
        f"tran 1p {SAMPLER_STOP:.4g} 0 {SAMPLER_TMAX:.4g}", "write sampler_pins.raw v(ref) v(fb)", "destroy all",
        "setplot const",
    ]
    for name, low_state in SAMPLERS.items():
        lines += [
            f"let low = {-PROBE_RANGE:.6g}", f"let high = {PROBE_RANGE:.6g}", "let step = 0",
            f"while step < {PROBE_STEPS}",
            "  let middle = (low + high)/2",
            f"  let start = {edge:.6g} + middle",
            f"  let stop = start + {rise:.6g}",
            f"  alter @vfb_src[pwl] = [ 0 0 $&start 0 $&stop {ctx.vdd} ]",
            f"  tran 1p {SAMPLER_STOP:.4g} 0 {SAMPLER_TMAX:.4g}",
            f"  let decided = v({name})[length(time)-1] gt {ctx.vdd / 2}",
            '  set decision = "$&decided"',
            "  destroy all",
            "  setplot const",
            f'  echo "probe {name} $&middle $decision"',
            f"  if $decision eq {low_state}",
            "    let low = middle",
            "  else",
            "    let high = middle",
            "  end",
            "  let step = step + 1",
            "end",
        ]
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def samplers(ctx):
    """Sampler windows and center offset from the flips, fb minus ref at the bbpd pins.

    tau_early_s and tau_late_s are the window samplers' flips measured from the center sampler's;
    offset_s is minus the center flip, so positive means bb_late while fb still leads.
    """
    log = run(ctx, "sampler", sampler_deck(ctx))
    found = probes(log)
    flips = {}
    for name, low_state in SAMPLERS.items():
        flips[name] = flip(found.get(name, []), -PROBE_RANGE, PROBE_RANGE, PROBE_STEPS, low_state)
    return windows(flips, ctx.folder / "sampler_pins.raw", ctx.vdd)


def windows(flips, pins_raw, vdd):
    """tau_early_s, tau_late_s and offset_s from the flips of the sources' delay and the run at zero delay,
    whose ref and fb edges at the bbpd pins are in pins_raw."""
    try:
        plot = raw.read_last(pins_raw)
        ref = waves.crossings(plot["time"], plot["v(ref)"], vdd / 2, rising=True)
        fb = waves.crossings(plot["time"], plot["v(fb)"], vdd / 2, rising=True)
    except (raw.RawFileError, KeyError, waves.MeasureError) as error:
        raise MissingFigure(f"sampler pins: {error}") from error
    if ref.size != 1 or fb.size != 1:
        raise MissingFigure(f"{ref.size} ref and {fb.size} fb edges at the pins, 1 each expected")
    # the source offset shifts the fb edge at the pins one for one
    pins = fb[0] - ref[0]
    center = flips["bb_late"] + pins
    early = flips["win_early"] + pins
    late = flips["win_late"] + pins
    return dict(tau_early_s=float(center - early), tau_late_s=float(late - center), offset_s=float(-center))


# the whole set

KEYS = ["corner", "vdd", "fref", "vref", "ring_codes", "ring_hz", "kp_bands", "kp_per_v", "supply_per_v",
        "icp_up_a", "icp_dn_a", "t_reset_s", "r_ohm", "c2_f", "tau_early_s", "tau_late_s", "offset_s",
        "t_div_s"]


def measure(ctx, divides=None, margin=BAND_MARGIN):
    """Model parameters at ctx's corner, SI units; report_ keys are for printing only.

    With divides, ring_hz holds code 128 in every band and the whole curve only in the bands of curve_bands
    (and those before them in their sweep groups), None elsewhere; the DAC's report_ keys then cover those bands,
    and k_p comes from the operating points of the lowest and highest of them. The decks run in a params folder
    inside ctx's, emptied first so that no earlier output is read.
    """
    ctx = bench.subfolder(ctx, "params")
    guess = RingGuess(estimate_ring(ctx))
    table = tune(ctx, guess) if divides is None else tune_bands(ctx, guess, divides, margin)
    # k_p at the operating points of the lowest and highest N that the table was measured for
    ends = GAIN_DIVIDES if divides is None else tuple(sorted({min(divides), max(divides)}))
    points, kp, supply, fast_band = gains(ctx, table, ends)
    kp_bands = [band for _, band, _ in points]
    pump_figures = pump(ctx)
    sampler_figures = samplers(ctx)

    spans = {}
    for band in range(BANDS):
        low, middle, high = (table[band][RING_CODES.index(code)] for code in (0, 128, 255))
        if low is not None and high is not None:
            spans[band] = (high - low) / middle
    worst = max(spans, key=lambda band: spans[band])
    result = {
        "corner": ctx.corner, "vdd": ctx.vdd, "fref": FREF, "vref": pump_figures["vref"],
        "ring_codes": list(RING_CODES), "ring_hz": table, "kp_bands": kp_bands, "kp_per_v": kp,
        "supply_per_v": supply, "icp_up_a": pump_figures["icp_up_a"], "icp_dn_a": pump_figures["icp_dn_a"],
        "t_reset_s": pump_figures["t_reset_s"], "r_ohm": pump_figures["r_ohm"], "c2_f": pump_figures["c2_f"],
        **sampler_figures, "t_div_s": pump_figures["t_div_s"],
        "report_dac_lsb_pct": 100 * spans[worst] / 255, "report_dac_lsb_band": worst,
        "report_dac_span_min_pct": 100 * min(spans.values()), "report_dac_span_max_pct": 100 * max(spans.values()),
        "report_supply_band": fast_band,
    }
    check(result)
    return result


def check(result):
    """Every key there, finite and of the agreed shape; ring_hz may lack entries (None) away from code 128."""
    missing = [key for key in KEYS if key not in result]
    if missing:
        raise MissingFigure(f"missing {', '.join(missing)}")
    table = result["ring_hz"]
    if np.shape(table) != (BANDS, len(result["ring_codes"])):
        raise MissingFigure(f"ring_hz has shape {np.shape(table)}")
    column = list(result["ring_codes"]).index(128)
    if any(row[column] is None for row in table):
        raise MissingFigure("ring_hz lacks a band at code 128")
    values = [value for key, value in result.items() if key not in ("corner", "ring_hz")]
    values.append([entry for row in table for entry in row if entry is not None])
    flat = np.hstack([np.ravel(np.asarray(value, dtype=float)) for value in values])
    if not np.all(np.isfinite(flat)):
        raise MissingFigure("a figure is not finite")
    for key in ("icp_up_a", "icp_dn_a"):
        if len(result[key]) != TRIMS:
            raise MissingFigure(f"{key} has {len(result[key])} entries")
    if len(result["kp_per_v"]) != len(result["kp_bands"]):
        raise MissingFigure("kp_per_v and kp_bands differ in length")


def lines(result):
    """"name = value" lines, one number a line."""
    out = []
    for key, value in result.items():
        if key == "ring_hz":
            for band, row in enumerate(value):
                out += [f"ring_hz_b{band}_c{code} = {entry:.6g}" for code, entry in zip(result["ring_codes"], row)
                        if entry is not None]
        elif key == "kp_per_v":
            out += [f"kp_per_v_b{band} = {entry:.6g}" for band, entry in zip(result["kp_bands"], value)]
        elif key in ("icp_up_a", "icp_dn_a"):
            out += [f"{key}_t{trim} = {entry:.6g}" for trim, entry in enumerate(value)]
        elif key in ("ring_codes", "kp_bands"):
            continue
        elif isinstance(value, float):
            out.append(f"{key} = {value:.6g}")
        else:
            out.append(f"{key} = {value}")
    return out


# the loop gain that the trim table aims at: the sampled loop gives about 3.7 MHz in hold and 4.0 in tracking
GAIN_AIM = 0.345


def divide_gains(ctx, trims, divides=range(8, 17)):
    """Lines of the pump's current at each trim, k_p at each N's operating point, and Icp R k_p there at the trim
    of trims (band 0 first) and at the trim nearest GAIN_AIM; the band table is measured only where these N can
    lock."""
    ctx = bench.subfolder(ctx, "params")
    guess = RingGuess(estimate_ring(ctx))
    table = tune_bands(ctx, guess, tuple(divides))
    points, kp, _, _ = gains(ctx, table, tuple(divides))
    pump_figures = pump(ctx)
    icp = [0.5 * (up + down) for up, down in zip(pump_figures["icp_up_a"], pump_figures["icp_dn_a"])]
    out = [f"r_ohm = {pump_figures['r_ohm']:.6g}"] + [f"icp_a_t{trim} = {current:.6g}" for trim, current in enumerate(icp)]
    for (divide, band, code), gain in zip(points, kp):
        loop = [current * pump_figures["r_ohm"] * gain for current in icp]
        aimed = min(range(TRIMS), key=lambda trim: (abs(loop[trim] - GAIN_AIM), trim))
        out += [f"n{divide}_band = {band}", f"n{divide}_code = {code}", f"n{divide}_kp_per_v = {gain:.6g}",
                f"n{divide}_trim = {trims[band]}", f"n{divide}_icp_r_kp = {loop[trims[band]]:.6g}",
                f"n{divide}_aimed_trim = {aimed}", f"n{divide}_aimed_icp_r_kp = {loop[aimed]:.6g}"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--json", help="also write the figures to this file")
    parser.add_argument("--divide-gains", action="store_true",
                        help="only k_p and Icp R k_p at the operating point of every N, with the RTL's trims")
    args = bench.add_run_options(parser).parse_args(argv)
    ctx = bench.context("params", args.corner, False, args.out, args.extracted)
    if args.divide_gains:
        # pump_bench imports this module
        from brefab.pump_bench import typical_trims
        for line in divide_gains(ctx, typical_trims()):
            print(line)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"params_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
        return 0
    result = measure(ctx)
    for line in lines(result):
        print(line)
    if args.json:
        Path(args.json).write_text(json.dumps(result, indent=1) + "\n")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"params_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    bench.exit_with(main, SimulationFailed, "simulation failed")
