import argparse
import re
from pathlib import Path

import numpy as np

from brefab import bench, corners, measure as waves, params, raw
from brefab.loop import SimulationFailed
from brefab.pins import fb_tap

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ring.gds"

LOW, HIGH = 400e6, 800e6
VP_SWING = 0.3
DIVIDER_MARGIN = 1.15
DIVIDES = ((8, 1, 0), (15, 1, 7), (16, 0, 0))
DIVIDER_PERIODS = 2
FIRST_FB_PERIODS = 4
CONTROL_CELLS = ("bias", "vtoi", "idac")
PARENT_CELLS = ("divider", "bbpd", "pll")

# tuning sweeps: bands in groups of GROUP, one transient a group from the operating point
GROUP = 8
START = 12e-9
STEPS_PER_CYCLE = 50
FIRST_PERIODS = 7.5
FIRST_SETTLE, FIRST_COUNT = 2, 4
SETTLE, COUNT = 1, 2
SLACK = 0.2
GUESS_MARGIN = 0.97
KP_BOUND = 0.4

# estimate of bands 0 and 31, from its last 2 periods
ESTIMATE_FROM = 5e-9
ESTIMATE_FAST_STOP, ESTIMATE_FAST_TMAX = 12e-9, 20e-12
ESTIMATE_SLOW_STOP, ESTIMATE_SLOW_TMAX = 24e-9, 80e-12

# supply gain
SUPPLY_SWING = 0.05
GAIN_PERIODS = 11.5

# band 31 in the fmax mode
FMIN_WINDOW = 45e-9
FMIN_TMAX = 25e-12

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
STDCELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)


class RingFigureMissing(SimulationFailed):
    """A ring figure could not be formed from what the decks gave."""


# figures from a tuning table

def coverage(table, codes):
    """(fmin, fmax) at code 128: band 31's frequency and band 0's, as band search sees the ring."""
    column = list(codes).index(128)
    return table[-1][column], table[0][column]


def band_overlaps(table, codes, low=LOW, high=HIGH):
    """{band: overlap of band and band + 1 as a share of the smaller span} over bands touching low..high.

    A band's span runs from its frequency at code 0 to that at code 255; a pair with a band not measured at
    both codes is left out (unmeasured_near shows that no such pair touches the range).
    """
    first, last = list(codes).index(0), list(codes).index(255)
    spans = [(row[first], row[last]) for row in table]
    result = {}
    for band in range(len(spans) - 1):
        pair = (spans[band], spans[band + 1])
        if None in pair[0] + pair[1] or all(top < low or bottom > high for bottom, top in pair):
            continue
        shared = min(pair[0][1], pair[1][1]) - max(pair[0][0], pair[1][0])
        smaller = min(top - bottom for bottom, top in pair)
        if smaller <= 0:
            raise RingFigureMissing(f"band {band} or {band + 1} has no span")
        result[band] = 100 * shared / smaller
    if not result:
        raise RingFigureMissing("no band touches 400 to 800 MHz")
    return result


def band_steps(table, codes):
    """Step from each band to the next at code 128, as a share of the slower band's frequency."""
    column = list(codes).index(128)
    return [100 * (table[band][column] / table[band + 1][column] - 1) for band in range(len(table) - 1)]


def area_um2(path=GDS):
    """Area of the ring cell's bounding box from the drawn layout."""
    import gdstk

    if not Path(path).exists():
        raise RingFigureMissing(f"no layout at {path}")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if "ring" not in cells:
        raise RingFigureMissing(f"{path} has no cell ring")
    box = cells["ring"].bounding_box()
    if box is None:
        raise RingFigureMissing("the ring cell is empty")
    (x0, y0), (x1, y1) = box
    return float((x1 - x0) * (y1 - y0))


# decks

def kit_cells(texts, library=corners.STDCELLS):
    """The kit's standard-cell subcircuits that texts name, as one netlist.

    The whole library takes about 5 s of every ngspice start to parse; the cells are the kit's own.
    """
    names = {name.lower() for text in texts for name in STDCELL.findall(text)}
    if not Path(library).exists():
        raise RingFigureMissing(f"no standard-cell library at {library}")
    kept, found, keep = [], set(), False
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            keep = words[1].lower() in names
            if keep:
                found.add(words[1].lower())
        if keep:
            kept.append(line)
            if words and words[0].lower() == ".ends":
                keep = False
    if keep:
        raise RingFigureMissing(f"{library}: subcircuit without .ends")
    missing = names - found
    if missing:
        raise RingFigureMissing(f"{library} lacks {', '.join(sorted(missing))}")
    return "\n".join(kept) + "\n"


def lean_context(ctx, folder_name, netlist_text=None):
    """A context in its own folder whose decks include only the kit cells that they use, with the
    netlist's parallel copies of a device merged into one instance."""
    child = bench.subfolder(ctx, folder_name)
    text = Path(ctx.netlist).read_text() if netlist_text is None else netlist_text
    netlist = child.folder / "cells.spice"
    netlist.write_text(params.merged(text))
    parents = [ROOT / "analog" / f"{name}.sp" for name in PARENT_CELLS]
    used = [text, params.OSCILLATOR, DIVIDER, *(path.read_text() for path in parents)]
    stdcells = child.folder / "stdcells.spice"
    stdcells.write_text(kit_cells(used))
    child.netlist = netlist
    child.includes = lambda: [ctx.header, stdcells, netlist, *parents]
    return child


def control_context(ctx, folder_name):
    """A context whose netlist adds the schematic bias, vtoi and idac where ctx's netlist lacks them.

    The ring configuration's netlist holds the ring alone; the control current of code 128 comes from
    the same blocks as in the pll.
    """
    text = Path(ctx.netlist).read_text()
    present = {name.lower() for name in SUBCKT.findall(text)}
    if "ring" not in present:
        raise RingFigureMissing(f"{ctx.netlist} has no ring")
    extra = [(ROOT / "analog" / f"{name}.sp").read_text() for name in CONTROL_CELLS if name not in present]
    child = lean_context(ctx, folder_name, text + "\n" + "\n".join(extra))
    includes = [ctx.header, child.folder / "stdcells.spice", child.netlist]
    child.includes = lambda: includes
    return child


def schematic_context(ctx):
    """The same control blocks around the schematic ring of analog/ring.sp."""
    child = control_context(ctx, "schematic")
    text = child.netlist.read_text()
    ring_text = (ROOT / "analog" / "ring.sp").read_text()
    kept = remove_subckt(text, "ring")
    child.netlist.write_text(kept + "\n" + ring_text)
    return child


def remove_subckt(text, name):
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            skipping = True
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = False
            continue
        out.append(line)
    if skipping:
        raise RingFigureMissing(f"subcircuit {name} has no .ends")
    return "\n".join(out)


def range_frequencies(ctx, name, slowest=False):
    """Band 0 at code 128 with vp at vref, 6 periods after 12 ns; with slowest, band 31 as well.

    Band 31 gets 45 ns after the start, 7 periods down to 156 MHz.
    """
    top_stop = START + 10e-9
    runs = [params.band_run(name, 0, 128, top_stop, 10e-12)]
    if slowest:
        runs.append(params.band_run(f"{name}_b31", params.BANDS - 1, 128, START + FMIN_WINDOW, FMIN_TMAX))
    params.run(ctx, name, params.oscillator_deck(ctx, "bands 0 and 31 at code 128" if slowest else
                                                  "band 0 at code 128", runs))
    found = params.segment_frequencies([(START, top_stop)], params.ring_edges(ctx, name))
    if slowest:
        found += params.segment_frequencies([(START, START + FMIN_WINDOW)], params.ring_edges(ctx, f"{name}_b31"))
    return found


def estimate(ctx):
    """Rough frequencies {(band, code): Hz} of bands 0 and 31 at codes 0 and 255, which size the tuning runs.

    Band 31 runs on a step of ESTIMATE_SLOW_TMAX, about 40 a cycle at 300 MHz, whose error of about 0.3%
    the guess margin covers.
    """
    runs, names = [], {}
    for band, stop, tmax in ((0, ESTIMATE_FAST_STOP, ESTIMATE_FAST_TMAX),
                             (params.BANDS - 1, ESTIMATE_SLOW_STOP, ESTIMATE_SLOW_TMAX)):
        for code in (0, 255):
            name = f"estimate_b{band}_c{code}"
            names[(band, code)] = (name, stop)
            runs.append(params.band_run(name, band, code, stop, tmax))
    params.run(ctx, "ring_estimate", params.oscillator_deck(ctx, "ring frequency estimate", runs))
    return {key: params.segment_frequencies([(ESTIMATE_FROM, stop)], params.ring_edges(ctx, name), count=2,
                                            settle=0)[0]
            for key, (name, stop) in names.items()}


def sweep_plan(guess, code, vdvp=0.0, tag="", bands=range(params.BANDS)):
    """Transients of one sweep over bands: [(name, bands run, tmax, segments)], one a group of GROUP bands.

    Each group starts from the operating point with START before the first band it runs, which keeps the
    long window of FIRST_PERIODS; every later band gets SETTLE + COUNT periods and SLACK, at the guess less
    the guess margin. The step is STEPS_PER_CYCLE a cycle of the group's first band, the fastest, whether
    that band runs or not, since trap's error follows the step.
    k_p stays under KP_BOUND /V, which bounds the frequency at vdvp for the guess.
    """
    scale = 1 + KP_BOUND * vdvp if vdvp < 0 else 1.0
    wanted = sorted(set(bands))
    plan = []
    for first in range(0, params.BANDS, GROUP):
        chain = [band for band in wanted if first <= band < first + GROUP]
        if not chain:
            continue
        segments, time = [], 0.0
        for index, band in enumerate(chain):
            periods = FIRST_PERIODS if index == 0 else SETTLE + COUNT + 1 + SLACK
            length = periods / (GUESS_MARGIN * scale * guess(band, code))
            if index == 0:
                length += START
            segments.append((time, time + length))
            time += length
        fastest = 1.05 * guess(first, code) * (1 + KP_BOUND * max(vdvp, 0.0))
        plan.append((f"tune_c{code}_b{chain[0]}{tag}", chain, 1 / (STEPS_PER_CYCLE * fastest), segments))
    return plan


def band_levels(chain, segments):
    """pwl points of each band bit: the first band from 0, each next one at its segment start with a 20 ps edge."""
    end = segments[-1][1]
    levels = []
    for index in range(5):
        points = [(0.0, (chain[0] >> index) & 1)]
        for band, (start, _) in zip(chain[1:], segments[1:]):
            level = (band >> index) & 1
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + 20e-12, level)]
        points.append((end + 1e-9, points[-1][1]))
        levels.append(points)
    return levels


def segment_table(segments, edges):
    """Frequency of each band of a group: the first from its long window, the others from short ones."""
    first = params.segment_frequencies(segments[:1], edges, count=FIRST_COUNT, settle=FIRST_SETTLE)
    return first + params.segment_frequencies(segments[1:], edges, count=COUNT, settle=SETTLE)


SWEEPS = ((0, 0.0), (128, 0.0), (255, 0.0), (128, -VP_SWING), (128, VP_SWING))
# bands near the range whose curves at codes 0 and 255 run, as the guess places them
RANGE_MARGIN = 0.03


def sweep_bands(guess, curves=False):
    """{(code, vdvp): bands} that the figures need, or every band of every sweep with curves.

    Code 128 runs in every band (coverage, band steps). Codes 0 and 255 run in the bands whose span the guess
    puts within RANGE_MARGIN of 400 to 800 MHz and one band either side (overlap), from the first band of
    their group, and band 0 at code 255 (top frequency). vp = vref -+ VP_SWING runs in bands 0 and 31, where
    k_p is least and most: it rises with the band at every corner, in the curves of runs ring-tt, ring-slow
    and ring-fast. Band 31 runs alone there, on its group's step.
    """
    every = list(range(params.BANDS))
    if curves:
        return {key: every for key in SWEEPS}
    near = [band for band in every if guess(band, 255) * (1 + RANGE_MARGIN) >= LOW
            and guess(band, 0) * (1 - RANGE_MARGIN) <= HIGH]
    if not near:
        raise RingFigureMissing("the guess puts no band near 400 to 800 MHz")
    # each group's sweep starts at its first band, as in the whole sweep, and may stop early
    first = max(near[0] - 1, 0) // GROUP * GROUP
    span = list(range(first, min(near[-1] + 1, params.BANDS - 1) + 1))
    ends = [0, params.BANDS - 1]
    return {(0, 0.0): span, (128, 0.0): every, (255, 0.0): sorted({0, *span}),
            (128, -VP_SWING): ends, (128, VP_SWING): ends}


def sweep_tag(vdvp):
    return "" if vdvp == 0 else f"_{'m' if vdvp < 0 else 'p'}{abs(vdvp) * 1000:.0f}"


def sweeps(ctx, guess, wanted, name="ring_tuning"):
    """The bands of wanted {(code, vdvp): bands} in one deck; returns {(code, vdvp): {band: frequency}}."""
    runs, plans = [], []
    for (code, vdvp), bands in wanted.items():
        for run_name, chain, tmax, segments in sweep_plan(guess, code, vdvp, sweep_tag(vdvp), bands):
            runs.append(params.band_run(run_name, chain[0], code, segments[-1][1], tmax, vdvp=vdvp,
                                        bands=band_levels(chain, segments)))
            plans.append(((code, vdvp), chain, run_name, segments))
    params.run(ctx, name, params.oscillator_deck(
        ctx, "ring tuning at codes 0, 128, 255 and at vp = vref -+ 0.3 V", runs))
    found = {key: {} for key in wanted}
    for key, chain, run_name, segments in plans:
        found[key].update(zip(chain, segment_table(segments, params.ring_edges(ctx, run_name))))
    return found


def unmeasured_near(found):
    """Bands without both codes 0 and 255 that may touch 400 to 800 MHz beside the measured ones, as whole
    groups; none when the table is whole.

    The measured bands must run without a gap; a band is faster than every band after it, so bands before
    the first measured one lie above 800 MHz if that one does at code 0, and bands after the last below
    400 MHz if that one does at code 255.
    """
    measured = sorted(set(found[(0, 0.0)]) & set(found[(255, 0.0)]))
    if not measured:
        raise RingFigureMissing("no band with both codes 0 and 255")
    if measured != list(range(measured[0], measured[-1] + 1)):
        raise RingFigureMissing(f"bands {measured} at codes 0 and 255 have a gap")
    first, last = measured[0], measured[-1]
    more = []
    if first > 0 and found[(0, 0.0)][first] <= HIGH:
        start = (first - 1) // GROUP * GROUP
        more += list(range(start, first))
    if last < params.BANDS - 1 and found[(255, 0.0)][last] >= LOW:
        start = (last + 1) // GROUP * GROUP
        more += list(range(start, start + GROUP))
    return more


def tuning(ctx, guess, curves=False):
    """Every sweep the figures need, in one deck, and the bands beside them when the guess fell short."""
    found = sweeps(ctx, guess, sweep_bands(guess, curves))
    for attempt in range(params.BANDS // GROUP):
        more = unmeasured_near(found)
        if not more:
            return found
        extra = sweeps(ctx, guess, {(0, 0.0): more, (255, 0.0): more}, f"ring_tuning_more{attempt}")
        for key, values in extra.items():
            found[key].update(values)
    raise RingFigureMissing("bands near 400 to 800 MHz still unmeasured")


def supply_gain(ctx, column):
    """df/f per volt of vdd in the band nearest 800 MHz at code 128, and that band.

    Two runs from their own operating points, vdd -+ SUPPLY_SWING, with the bias block, vref and vp
    following the supply; the frequency at nominal vdd, which only scales the gain, is the table's.
    """
    band = min(range(params.BANDS), key=lambda index: (abs(column[index] - HIGH), index))
    middle = column[band]
    stop = START + GAIN_PERIODS / middle
    tmax = 1 / (STEPS_PER_CYCLE * middle * (1 + KP_BOUND * VP_SWING))
    cases = {"low": ctx.vdd - SUPPLY_SWING, "high": ctx.vdd + SUPPLY_SWING}
    runs = [params.band_run(f"supply_{key}", band, 128, stop, tmax, 0.0, vdd) for key, vdd in cases.items()]
    params.run(ctx, "ring_supply", params.oscillator_deck(ctx, "ring frequency against vdd", runs))
    found = {key: params.segment_frequencies([(START, stop)], params.ring_edges(ctx, f"supply_{key}"))[0]
             for key in cases}
    return supply_per_volt(found["low"], middle, found["high"]), band


def supply_per_volt(low, base, high, swing=SUPPLY_SWING):
    """df/f per volt from the frequencies at vdd - swing, vdd and vdd + swing."""
    if min(low, base, high) <= 0:
        raise RingFigureMissing("a supply run has no frequency")
    return (high - low) / (2 * swing * base)


def kp_per_volt(low, middle, high, swing=VP_SWING):
    """k_p of each band from its frequencies at vp = vref - swing, vref and vref + swing: the secant over the
    proportional path's pull-in range, not the slope at vref that the loop's gain takes (params.kp_run)."""
    if not len(low) == len(middle) == len(high) or not len(middle):
        raise RingFigureMissing("the vp sweeps and the table differ in length")
    if min(middle) <= 0:
        raise RingFigureMissing("a band has no frequency")
    return [(up - down) / (2 * swing * centre) for down, centre, up in zip(low, middle, high)]


DIVIDER = """\
vdd vdd 0 {{vdd}}

* osc at the test frequency through two kit inverters, as from the ring
vosc_src osc_src 0 pulse(0 {{vdd}} 0 {edge} {edge} {half} {period})
rosc_src osc_src osc_in 50
xosc_mid osc_in 0 0 vdd vdd osc_mid sky130_fd_sc_hd__inv_1
xosc_out osc_mid 0 0 vdd vdd osc sky130_fd_sc_hd__inv_1
xoutbuf_in osc 0 0 vdd vdd osc_outbuf sky130_fd_sc_hd__inv_1
vreload reload 0 pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0)
vext ext 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
xdivider osc p0 p1 p2 p3 ext reload fb vdd 0 divider
* fb loads: pfd clock, samplers, route
xfb_pfd fb 0 0 vdd vdd fb_pfd sky130_fd_sc_hd__inv_1
xfb_bbpd fb 0 0 vdd vdd fb_bbpd sky130_fd_sc_hd__inv_2
cw_fb fb 0 10f
""" + fb_tap("fb")


def divider_deck(ctx, frequency):
    period = 1 / frequency
    edge = min(50e-12, period / 10)
    lines = ["divider at the top frequency", *(f".include {path}" for path in ctx.includes()),
             DIVIDER.format(edge=f"{edge:.4g}", half=f"{period / 2 - edge:.4g}", period=f"{period:.4g}"),
             ".control", "set num_threads=1", "save v(fb)"]
    for divide, ext, p in DIVIDES:
        # the first fb edge comes 2.2 to 2.7 source periods after the reload at tt, slow and fast
        stop = 2.5e-9 + (DIVIDER_PERIODS * divide + FIRST_FB_PERIODS) * period
        lines += [f"alter vext dc = {ctx.vdd * ext}"]
        lines += [f"alter vp{bit} dc = {ctx.vdd * ((p >> bit) & 1)}" for bit in range(4)]
        lines += [f"tran {period / 40:.4g} {stop:.4g} 0 {period / 40:.4g}", f"write divider_n{divide}.raw v(fb)",
                  "destroy all"]
    lines += [f"echo {params.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def divider_check(ctx, frequency):
    """fb period in ring periods at each tested N, and the shortest fb high time (s)."""
    params.run(ctx, "divider", divider_deck(ctx, frequency))
    counts, highs = {}, []
    for divide, _, _ in DIVIDES:
        try:
            plot = raw.read_last(ctx.folder / f"divider_n{divide}.raw")
            time, fb = np.asarray(plot["time"]), np.asarray(plot["v(fb)"])
            rising = waves.edges(time, fb, ctx.vdd / 2, hysteresis=0.1 * ctx.vdd)
            falling = waves.edges(time, fb, ctx.vdd / 2, rising=False, hysteresis=0.1 * ctx.vdd)
        except (raw.RawFileError, KeyError, waves.MeasureError) as error:
            raise RingFigureMissing(f"divider n = {divide}: {error}") from error
        rising = rising[rising > 2.5e-9]
        if rising.size < DIVIDER_PERIODS + 1:
            raise RingFigureMissing(f"divider n = {divide}: {rising.size} fb edges, "
                                    f"{DIVIDER_PERIODS + 1} expected")
        counts[divide] = float(np.mean(np.diff(rising[-DIVIDER_PERIODS:])) * frequency)
        for edge in rising[:-1]:
            after = falling[falling > edge]
            if after.size:
                highs.append(float(after[0] - edge))
    if not highs:
        raise RingFigureMissing("no fb high time")
    return counts, min(highs)


# benches

def run_ring(ctx, curves=False):
    """Figures of the ring mode, and the tuning table (None where a band did not run); with curves every band
    of every sweep runs."""
    local = lean_context(ctx, "ring")

    guess = params.RingGuess(estimate(local))
    codes = (0, 128, 255)
    found = tuning(local, guess, curves)
    table = [[found[(code, 0.0)].get(band) for code in codes] for band in range(params.BANDS)]
    column = [row[codes.index(128)] for row in table]
    if None in column:
        raise RingFigureMissing("a band did not run at code 128")
    low_vp, high_vp = found[(128, -VP_SWING)], found[(128, VP_SWING)]
    kp_bands = sorted(set(low_vp) & set(high_vp))
    supply, supply_band = supply_gain(local, column)

    fmin, fmax = coverage(table, codes)
    overlaps = band_overlaps(table, codes)
    steps = band_steps(table, codes)
    top = max(max(value for row in table for value in row if value is not None), max(high_vp.values()))
    counts, fb_high = divider_check(local, DIVIDER_MARGIN * top)
    bare = range_frequencies(schematic_context(local), "fmax_schematic")[0]

    figures = {
        "fmin_mhz": fmin / 1e6,
        "fmax_mhz": fmax / 1e6,
        "schematic_fmax_mhz": bare / 1e6,
        "extracted_ratio": fmax / bare,
        "overlap_min_pct": min(overlaps.values()),
        "band_step_max_pct": max(steps),
        "supply_per_v": supply,
        "supply_band": supply_band,
        "top_mhz": top / 1e6,
        "fb_high_ns": fb_high * 1e9,
    }
    for divide, count in counts.items():
        figures[f"divider_n{divide}_periods"] = count
    kp = kp_per_volt([low_vp[band] for band in kp_bands], [column[band] for band in kp_bands],
                     [high_vp[band] for band in kp_bands])
    figures["kp_min_per_v"] = min(kp)
    figures["kp_max_per_v"] = max(kp)
    figures["area_um2"] = area_um2()
    vp = [[found[(128, swing)].get(band) for swing in (-VP_SWING, VP_SWING)] for band in range(params.BANDS)]
    return figures, {"codes": list(codes), "ring_hz": table, "vp_hz": vp}


def run_fmax(ctx):
    """Bands 0 and 31 at code 128 on the netlist's ring, band 0 on the schematic, and their ratio."""
    drawn = control_context(ctx, "fmax")
    schematic = schematic_context(ctx)
    fmax, fmin = range_frequencies(drawn, "fmax", slowest=True)
    bare = range_frequencies(schematic, "fmax_schematic")[0]
    return {"fmax_mhz": fmax / 1e6, "fmin_mhz": fmin / 1e6, "schematic_fmax_mhz": bare / 1e6,
            "extracted_ratio": fmax / bare}


def write_curves(curves, path):
    """Every band's tuning; a band that did not run is left out."""
    lines = ["# ring tuning: band, code, frequency (Hz) at vp = vref; then band, vp low and high at code 128"]
    for band, row in enumerate(curves["ring_hz"]):
        lines += [f"{band} {code} {value:.6g}" for code, value in zip(curves["codes"], row) if value is not None]
    for band, pair in enumerate(curves["vp_hz"]):
        if None not in pair:
            lines.append(f"vp {band} {pair[0]:.6g} {pair[1]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring bench: range, bands, gains and the divider at the top "
                                                 "frequency (ring), or the range of the ring alone (fmax)")
    parser.add_argument("mode", choices=["ring", "fmax"])
    parser.add_argument("--curves", help="run every band of every sweep and write the tuning table to this file")
    args = bench.add_run_options(parser).parse_args(argv)
    ctx = bench.context(f"ring_{args.mode}", args.corner, False, args.out, args.extracted)
    notes = []
    if args.mode == "ring":
        figures, curves = run_ring(ctx, curves=bool(args.curves))
        if args.curves:
            write_curves(curves, args.curves)
        else:
            notes.append("codes 0 and 255 ran in the bands near 400 to 800 MHz and vp = vref +- 0.3 V in bands 0 and "
                         "31 only, where k_p is lowest and highest in every whole set recorded (run ring-cpu2); "
                         "--curves runs every band")
    else:
        figures = run_fmax(ctx)
    bench.print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    bench.exit_with(main, (SimulationFailed, raw.RawFileError, waves.MeasureError, OSError), "ring bench failed")
