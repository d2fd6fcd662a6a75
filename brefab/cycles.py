"""Transistor run: every block as transistors, started in lock, ten reference cycles with known offsets."""

import re
from dataclasses import dataclass

import numpy as np

from brefab import measure, netlist, raw
from brefab.pins import CONTROL_PINS, PLL_PORTS, bits, fb_pin_load

# intended fb minus ref at the pfd inputs (ps), both signs, two sizes
OFFSETS_PS = (150, -150, 80, -80, 150, -150, 80, -80, 150, -150)
RELOAD_END_NS = 8
ARM_NS = 40
CLEANUP_NS = 5
ENABLE_NS = 8
EDGE_NS = 0.1
TMAX_PS = 25
PROBES = ("fb_loop", "osc", "up", "dn")
SUPPLIES = ("vdd", "vdd_clk")
BLOCK_SUPPLY = re.compile(r"i\(v\.xpll\.v(vdd|vdd_clk)_x(\w+)\)")


class CycleCheckError(ValueError):
    """A transistor run whose waveforms can't be checked."""


@dataclass
class Cycle:
    offset_ps: float
    error_ps: float
    pump_ps: float
    bb_late: int
    win_early: int
    win_late: int


def pin_levels(band, code, divide=16, trim=8, wtrim=1):
    levels = {"oe": 1, "cp_en": 0, "reload": 0, "ext": 0}
    levels.update(bits("p", divide - 16, 4))
    levels.update(bits("band", band, 5))
    levels.update(bits("code", code, 8))
    levels.update(bits("trim", trim, 4))
    levels.update(bits("wtrim", wtrim, 2))
    return levels


def smooth_step(x):
    return f"min(max(({x})/{EDGE_NS}, 0), 1)"


def latch(name, setting):
    """Bench elements that charge node name from 0 toward 1 while setting is above 0 and hold it
    there; smooth, so that the time step never has to follow a switch."""
    return [
        f"b{name} 0 {name} i = (time > 0) * 0.1 * ({setting}) * (1 - v({name}))",
        f"c{name} {name} 0 1p",
        f"r{name} {name} 0 1e15",
    ]


def rising(node, vdd, low, high):
    """0 while node is below low*vdd, 1 above high*vdd, linear between."""
    return f"min(max((v({node}) - {low * vdd:.4f})/{(high - low) * vdd:.4f}, 0), 1)"


def capture(name, node, armed_by, vdd):
    """Bench elements that hold, on node t_NAME, the time (ns) at which node rises through half
    vdd, once armed_by is high and node has been low.

    The time is the integral of one minus the node's fraction of its swing, so it does not
    depend on where the time steps fall across the edge.
    """
    low = f"(1 - {rising(node, vdd, 0.2, 0.25)})"
    return [
        *latch(f"arm_{name}", f"v({armed_by}) * {low}"),
        *latch(f"end_{name}", f"v(arm_{name}) * {rising(node, vdd, 0.85, 0.9)}"),
        f"bt_{name} 0 t_{name} i = (time > 0) * 1e-3 * (1 - v(arm_{name})*{rising(node, vdd, 0.2, 0.8)})"
        f" * (1 - v(end_{name}))",
        f"ct_{name} t_{name} 0 1p",
        f"rt_{name} t_{name} 0 1e15",
    ]


def probed_pll(pll_text):
    """The pll unchanged, with its internal nets fb_loop, osc, up and dn brought out as ports, and a
    zero-volt ammeter in each block's supply."""
    top = netlist.subcircuit(pll_text, "pll")
    top.ports = [*top.ports, *PROBES]
    for index, name, nets, _ in top.instances():
        for supply in SUPPLIES:
            if supply in nets:
                words = top.lines[index].split()
                top.lines[index] = " ".join(f"{word}_{name}" if word == supply else word for word in words)
                top.lines.append(f"v{supply}_{name} {supply}_{name} {supply} 0")
    return top.text("pll_probed")


def block_supplies(pll_text):
    """Vectors of the ammeters that probed_pll puts in each block's supply, by block."""
    top = netlist.subcircuit(pll_text, "pll")
    return {name[1:]: [f"i(v.xpll.v{supply}_{name})" for supply in SUPPLIES if supply in nets]
            for _, name, nets, _ in top.instances()}


def deck(includes, pll_text, band, code, vdd, offsets_ps=OFFSETS_PS):
    """The whole pll started in lock: reload released early, fb timed over one period once the
    bias has settled, then the reference re-phased to fb with one clean-up edge and the offsets."""
    ports = " ".join([*PLL_PORTS, *PROBES]).replace(" vss", " 0")
    levels = pin_levels(band, code)
    sources = []
    for pin in CONTROL_PINS:
        drive = f"{pin}_a"
        if pin == "reload":
            sources.append(f"v{drive} {drive} 0 pwl(0 0 {RELOAD_END_NS}n 0 {RELOAD_END_NS + EDGE_NS}n {{vdd}})")
        elif pin == "cp_en":
            sources.append(f"b{drive} {drive} 0 v = {vdd} * (1 - v(end_b) * {smooth_step(f'v(u) - {ENABLE_NS}')})")
        else:
            sources.append(f"v{drive} {drive} 0 {'0' if levels[pin] else '{vdd}'}")
        sources.append(f"xdrive_{pin} {drive} 0 0 vdd_logic vdd_logic {pin} sky130_fd_sc_hd__inv_1")

    # reference: one clean-up edge, then each edge placed against the fb edge it meets, predicted
    # one timed period after the fb edge before it, so that drift does not add up over the cycles
    now = "time*1e9"
    pulses = [f"({smooth_step(f'v(u) - {CLEANUP_NS}')} - {smooth_step(f'v(u) - {2 * CLEANUP_NS}')})"]
    edges = ["b", *[str(index) for index in range(2, len(offsets_ps) + 1)]]
    for edge, offset in zip(edges, offsets_ps):
        rise = f"v(t_{edge}) + v(period) - {offset * 1e-3:.4f} - {EDGE_NS / 2} - v(lag)"
        pulses.append(f"({smooth_step(f'{now} - ({rise})')} - {smooth_step(f'{now} - ({rise}) - v(period)/2')})")
    captures = []
    for before, edge in zip(edges[:-1], edges[1:]):
        captures += capture(edge, "fb_loop", f"end_{before}", vdd)
    last = f"v(t_{edges[-1]}) + 1.75*v(period)"
    lines = [
        "brefab transistor loop started in lock",
        *[f".include {path}" for path in includes],
        probed_pll(pll_text),
        "vdd vdd 0 {vdd}",
        "vclk vdd_clk 0 {vdd}",
        "vlogic vdd_logic 0 {vdd}",
        "ven en 0 {vdd}",
        f"xpll {ports} pll_probed",
        "cspine clk_out 0 1p",
        fb_pin_load(),
        "",
        "* controls through kit inverters",
        *sources,
        "",
        "* fb period and phase, and the delay from the reference source to ref",
        f"barmed armed 0 v = {smooth_step(f'time*1e9 - {ARM_NS}')}",
        *capture("a", "fb_loop", "armed", vdd),
        *capture("b", "fb_loop", "end_a", vdd),
        *capture("d", "ref", "end_b", vdd),
        *captures,
        "bu u 0 v = v(end_b) * (time*1e9 - v(t_b))",
        "bperiod period 0 v = v(t_b) - v(t_a)",
        f"blag lag 0 v = v(end_d) * (v(t_d) - v(t_b) - {CLEANUP_NS + EDGE_NS / 2})",
        f"bref ref_src 0 v = {vdd} * v(end_b) * ({' + '.join(pulses)})",
        "rsource ref_src ref_in 50",
        f"bdone done 0 v = v(end_b) * ({now} > {last})",
        "",
        ".save v(ref) v(fb_loop) v(fb) v(osc) v(up) v(dn) v(xpll.vp) v(bb_late) v(win_early) "
        "v(win_late) v(cp_en) v(end_b) v(t_a) v(t_b) v(period) v(lag) v(done) i(vdd) i(vclk)",
        ".save " + " ".join(vector for vectors in block_supplies(pll_text).values() for vector in vectors),
        ".control",
        "set num_threads=1",
        "rusage",
        "stop when v(done) > 0.5",
        f"tran 5p {ARM_NS + 3 * 25 + (len(offsets_ps) + 2) * 25}n 0 {TMAX_PS}p",
        "write transistor.raw",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def period_counts(fb_edges, osc_edges):
    """Oscillator rising edges between successive fb rising edges.

    The count window is moved off the fb edges by the part of an oscillator period that puts its
    ends farthest from any oscillator edge, so a constant divider delay never splits an edge.
    """
    fb = np.asarray(fb_edges, float)
    osc = np.asarray(osc_edges, float)
    if fb.size < 2:
        raise CycleCheckError(f"{fb.size} fb edges, 2 needed")
    if osc.size < 2:
        raise CycleCheckError(f"{osc.size} oscillator edges, 2 needed")
    period = float(np.median(np.diff(osc)))
    counts = []
    for first, second in zip(fb[:-1], fb[1:]):
        best = None
        for shift in np.linspace(0, period, 8, endpoint=False):
            start, stop = first - shift, second - shift
            clearance = min(np.min(np.abs(osc - start)), np.min(np.abs(osc - stop)))
            if best is None or clearance > best[0]:
                best = (clearance, start, stop)
        _, start, stop = best
        if start < osc[0] or stop > osc[-1]:
            raise CycleCheckError(f"fb edges at {first:g} and {second:g} s lie outside the oscillator record")
        counts.append(int(np.count_nonzero((osc >= start) & (osc < stop))))
    return counts


def high_time(t, v, level, start, stop):
    """Time spent above level between start and stop (s), linear between samples."""
    times, values = measure.window(t, v, start, stop)
    above = values > level
    widths = np.diff(times)
    both = above[:-1] & above[1:]
    total = float(np.sum(widths[both]))
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        crossing = times[index] + fraction * widths[index]
        total += (times[index + 1] - crossing) if above[index + 1] else (crossing - times[index])
    return total


def check(path, vdd, divide=16, offsets_ps=OFFSETS_PS):
    """Cycles, fb period counts and figures of one transistor run."""
    plot = raw.read_last(path)
    t = plot["time"]
    level = vdd / 2
    ended = t[plot["v(end_b)"] > 0.5]
    if ended.size == 0:
        raise CycleCheckError("fb was never timed: fewer than two fb edges after arming")
    start = ended[0]
    ref = measure.edges(t, plot["v(ref)"], level)
    ref = ref[ref > start]
    if ref.size != len(offsets_ps) + 1:
        raise CycleCheckError(f"{ref.size} reference edges after fb was timed, {len(offsets_ps) + 1} expected")
    fb = measure.edges(t, plot["v(fb_loop)"], level)
    osc = measure.edges(t, plot["v(osc)"], level)
    period = float(np.median(np.diff(ref[1:])))

    cycles = []
    for offset, edge in zip(offsets_ps, ref[1:]):
        error = measure.phase_error([edge], fb, limit=period / 4)[0]
        window = (edge - period / 2, edge + period / 2)
        pump = high_time(t, plot["v(up)"], level, *window) - high_time(t, plot["v(dn)"], level, *window)
        decided = np.interp(edge + period / 2, t, plot["v(bb_late)"]) > level
        early = np.interp(edge + period / 2, t, plot["v(win_early)"]) > level
        late = np.interp(edge + period / 2, t, plot["v(win_late)"]) > level
        cycles.append(Cycle(offset, error * 1e12, pump * 1e12, int(decided), int(early), int(late)))

    counted = fb[(fb > ARM_NS * 1e-9) & (fb < ref[-1] + period / 2)]
    counts = period_counts(counted, osc)
    falls = measure.edges(t, plot["v(fb_loop)"], level, rising=False)
    highs = [falls[falls > rise][0] - rise for rise in counted if np.any(falls > rise)]
    pin_delay, pin_rise = measure.buffer_timing(t, plot["v(fb_loop)"], plot["v(fb)"], vdd)
    window = (ref[1] - period / 2, ref[-1] + period / 4)
    core = measure.supply_power(t, plot["i(vdd)"], vdd, *window)
    spine = measure.supply_power(t, plot["i(vclk)"], vdd, *window)
    blocks = {}
    for name in plot.variables:
        found = BLOCK_SUPPLY.fullmatch(name)
        if found:
            block = found.group(2)
            blocks[block] = blocks.get(block, 0.0) + measure.supply_power(t, plot[name], vdd, *window)
    if not blocks:
        raise CycleCheckError("the run holds no block supply currents")
    return cycles, counts, {
        "power_mw": core + spine,
        "outbuf_power_mw": spine,
        **{f"power_{block}_mw": value for block, value in sorted(blocks.items())},
        "fb_high_ns": float(min(highs)) * 1e9 if highs else float("nan"),
        "fb_pin_delay_ps": pin_delay * 1e12,
        "fb_pin_rise_ps": pin_rise * 1e12,
        "timed_period_ns": float(plot["v(period)"][-1]),
    }


def judge(cycles, counts, divide=16):
    """1 when every fb period holds exactly divide oscillator periods and every cycle's pump
    charge and center decision have the sign that corrects its measured phase error."""
    if not cycles or not counts:
        return 0
    right_count = all(count == divide for count in counts)
    both_signs = any(cycle.error_ps > 0 for cycle in cycles) and any(cycle.error_ps < 0 for cycle in cycles)
    corrects = all(np.sign(cycle.pump_ps) == np.sign(cycle.error_ps) and cycle.error_ps != 0
                   and cycle.bb_late == int(cycle.error_ps > 0) for cycle in cycles)
    return int(right_count and both_signs and corrects)
