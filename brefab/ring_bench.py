"""Ring bench: the oscillator's range, bands and supply gain, and the divider at the top frequency.

python3 -m brefab.ring_bench ring   every band at codes 0, 128, 255 and vp at vref +- 0.3 V (models configuration)
python3 -m brefab.ring_bench fmax   band 0 at code 128 on the ring alone (ring configuration)

The ring comes from the context's netlist, so under signoff it is the extracted ring once drawn.
"""

import argparse
import re
from pathlib import Path

import numpy as np

from brefab import bench, measure as waves, params, raw
from brefab.loop import SimulationFailed

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ring.gds"

LOW, HIGH = 400e6, 800e6
VP_SWING = 0.3
DIVIDER_MARGIN = 1.15
DIVIDES = ((8, 1, 0), (15, 1, 7), (16, 0, 0))
DIVIDER_PERIODS = 3
CONTROL_CELLS = ("bias", "vtoi", "idac")

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


class RingFigureMissing(SimulationFailed):
    """A ring figure could not be formed from what the decks gave."""


# figures from a tuning table

def coverage(table, codes):
    """(fmin, fmax) at code 128: band 31's frequency and band 0's, as band search sees the ring."""
    column = list(codes).index(128)
    return table[-1][column], table[0][column]


def band_overlaps(table, codes, low=LOW, high=HIGH):
    """{band: overlap of band and band + 1 as a share of the smaller span} over bands touching low..high.

    A band's span runs from its frequency at code 0 to that at code 255.
    """
    first, last = list(codes).index(0), list(codes).index(255)
    spans = [(row[first], row[last]) for row in table]
    result = {}
    for band in range(len(spans) - 1):
        pair = (spans[band], spans[band + 1])
        if all(top < low or bottom > high for bottom, top in pair):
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

def control_context(ctx, folder_name):
    """A context whose netlist adds the schematic bias, vtoi and idac where ctx's netlist lacks them.

    The ring configuration's netlist holds the ring alone; the control current of code 128 comes from
    the same blocks as in the pll.
    """
    child = bench.subfolder(ctx, folder_name)
    text = Path(ctx.netlist).read_text()
    present = {name.lower() for name in SUBCKT.findall(text)}
    if "ring" not in present:
        raise RingFigureMissing(f"{ctx.netlist} has no ring")
    extra = [(ROOT / "analog" / f"{name}.sp").read_text() for name in CONTROL_CELLS if name not in present]
    netlist = child.folder / "cells.spice"
    netlist.write_text(text + "\n" + "\n".join(extra))
    child.netlist = netlist
    child.includes = lambda: [ctx.header, bench.corners.STDCELLS, netlist]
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


def top_frequency(ctx, name):
    """Band 0 at code 128 with vp at vref, from a run long enough for 6 periods after 12 ns."""
    stop = params.START_NS * 1e-9 + 10e-9
    params.run(ctx, name, params.oscillator_deck(ctx, "band 0 at code 128", [
        params.band_run(name, 0, 128, stop, 10e-12)]))
    return params.segment_frequencies([(params.START_NS * 1e-9, stop)], params.ring_edges(ctx, name))[0]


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
"""


def divider_deck(ctx, frequency):
    period = 1 / frequency
    edge = min(50e-12, period / 10)
    lines = ["divider at the top frequency", *(f".include {path}" for path in ctx.includes()),
             DIVIDER.format(edge=f"{edge:.4g}", half=f"{period / 2 - edge:.4g}", period=f"{period:.4g}"),
             ".control", "set num_threads=1", "save v(fb)"]
    for divide, ext, p in DIVIDES:
        stop = 2.5e-9 + (DIVIDER_PERIODS + 1.5) * divide * period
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
        if rising.size < DIVIDER_PERIODS:
            raise RingFigureMissing(f"divider n = {divide}: {rising.size} fb edges")
        counts[divide] = float(np.mean(np.diff(rising[-DIVIDER_PERIODS:])) * frequency)
        for edge in rising[:-1]:
            after = falling[falling > edge]
            if after.size:
                highs.append(float(after[0] - edge))
    if not highs:
        raise RingFigureMissing("no fb high time")
    return counts, min(highs)


# benches

def run_ring(ctx):
    """Figures of the ring mode."""
    local = bench.subfolder(ctx, "ring")

    guess = params.RingGuess(params.estimate_ring(local))
    codes = params.RING_CODES
    table = params.tune(local, guess)
    low_vp = params.tune(local, guess, codes=(128,), vdvp=-VP_SWING)
    high_vp = params.tune(local, guess, codes=(128,), vdvp=VP_SWING)
    _, _, supply, supply_band = params.gains(local, table)

    fmin, fmax = coverage(table, codes)
    overlaps = band_overlaps(table, codes)
    steps = band_steps(table, codes)
    top = max(max(row) for row in table + high_vp)
    counts, fb_high = divider_check(local, DIVIDER_MARGIN * top)
    bare = top_frequency(schematic_context(local), "fmax_schematic")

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
    column = list(codes).index(128)
    kp = [(high_vp[band][0] - low_vp[band][0]) / (2 * VP_SWING * table[band][column]) for band in range(params.BANDS)]
    figures["kp_min_per_v"] = min(kp)
    figures["kp_max_per_v"] = max(kp)
    figures["area_um2"] = area_um2()
    curves = {"codes": list(codes), "ring_hz": table, "vp_low_hz": [row[0] for row in low_vp],
              "vp_high_hz": [row[0] for row in high_vp]}
    return figures, curves


def run_fmax(ctx):
    """Band 0 at code 128 on the netlist's ring and on the schematic, and their ratio."""
    drawn = control_context(ctx, "fmax")
    schematic = schematic_context(ctx)
    fmax = top_frequency(drawn, "fmax")
    bare = top_frequency(schematic, "fmax_schematic")
    return {"fmax_mhz": fmax / 1e6, "schematic_fmax_mhz": bare / 1e6,
            "extracted_ratio": fmax / bare}


def write_curves(curves, path):
    lines = ["# ring tuning: band, code, frequency (Hz) at vp = vref; then band, vp low and high at code 128"]
    for band, row in enumerate(curves["ring_hz"]):
        lines += [f"{band} {code} {value:.6g}" for code, value in zip(curves["codes"], row)]
    for band, (low, high) in enumerate(zip(curves["vp_low_hz"], curves["vp_high_hz"])):
        lines.append(f"vp {band} {low:.6g} {high:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["ring", "fmax"])
    parser.add_argument("--curves", help="write the tuning table to this file")
    args = bench.add_run_options(parser).parse_args(argv)
    ctx = bench.context(f"ring_{args.mode}", args.corner, False, args.out, args.extracted)
    if args.mode == "ring":
        figures, curves = run_ring(ctx)
        if args.curves:
            write_curves(curves, args.curves)
    else:
        figures = run_fmax(ctx)
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    bench.exit_with(main, (SimulationFailed, raw.RawFileError, waves.MeasureError, OSError), "ring bench failed")
