"""Free-running ring frequency inside the pll, with the pump off and vp at vref."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brefab import measure, netlist, raw, settling
from brefab.pins import PLL_PORTS, bits, fb_pin_load

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def pin_sources(levels, vdd_node="vdd"):
    """One voltage source a control pin, named v<pin>, at 0 or vdd."""
    lines = []
    for pin, level in levels.items():
        value = "{vdd}" if level else "0"
        lines.append(f"v{pin} {pin} 0 {value}")
    return "\n".join(lines)


def base_levels(band, code, trim=8, wtrim=1, ext=0, p=0):
    levels = {"en": 1, "oe": 0, "cp_en": 0, "reload": 0, "ext": ext}
    levels.update(bits("p", p, 4))
    levels.update(bits("band", band, 5))
    levels.update(bits("code", code, 8))
    levels.update(bits("trim", trim, 4))
    levels.update(bits("wtrim", wtrim, 2))
    return levels


def deck(includes, settings, vdd, tstop_ns=26, settle_ns=0, count=8, tmax_ps=20):
    """A deck that measures the osc frequency at each (band, code) in settings.

    The frequency is the mean over count periods from settle_ns on. The first setting sets the
    sources and later ones are reached by alter, so the models load once.
    """
    band, code = settings[0]
    levels = base_levels(band, code)
    ports = " ".join(PLL_PORTS)
    delay = f" td={settle_ns}n" if settle_ns else ""
    first = 1 if settle_ns else 3
    lines = [
        "brefab ring tuning inside the pll",
        *[f".include {path}" for path in includes],
        "vdd vdd 0 {vdd}",
        "vclk vdd_clk 0 {vdd}",
        "vref_in ref_in 0 0",
        pin_sources(levels),
        f"xpll {ports.replace('vss', '0')} pll",
        "cspine clk_out 0 1p",
        fb_pin_load(),
        ".control",
        "set num_threads=1",
    ]
    for index, (band, code) in enumerate(settings):
        if index:
            for pin, level in base_levels(band, code).items():
                if pin.startswith(("band", "code")):
                    lines.append(f"alter v{pin} dc={vdd if level else 0}")
        lines += [
            f"tran 2p {tstop_ns}n 0 {tmax_ps}p",
            f"meas tran tstart when v(xpll.osc)={vdd / 2} rise={first}{delay}",
            f"meas tran tend when v(xpll.osc)={vdd / 2} rise={first + count}{delay}",
            f"let f_{index} = {count}/(tend - tstart)",
            f"echo f_{index} = $&f_{index}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def frequencies(log, count):
    """Frequencies (Hz) printed by a tuning deck, in settings order; None where the ring was too slow to count."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).startswith("f_"):
            found[int(match.group(1)[2:])] = float(match.group(2))
    return [found.get(index) for index in range(count)]


# reduced pll for tuning: the ring with what sets its current and what it drives

DROPPED = ("refbuf", "pfd", "cp", "bbpd")
METERS = ("i(v.xpll.xring.vsense_p)", "i(v.xpll.xring.vsense_n)")
SETTLE_NS = 40
RELOAD_NS = (42, 50)
STOP_NS = 62


@dataclass
class RingRun:
    band: int
    code: int
    offset: float
    frequency: float
    current: float
    delays: list
    first_fb: float


@dataclass
class RingTuning:
    band: int
    code: float
    runs: list
    fit: tuple
    fit_error: float
    divider_delay: float
    first_fb_cycles: float
    current_range: tuple


def tuning_pll(pll_text, cells_text):
    """The pll without its reference path, detector and pump, with the ring's diode currents on
    meters and a source (vvp) between vref and the filter that offsets vp."""
    top = netlist.subcircuit(pll_text, "pll")
    ring = netlist.subcircuit(cells_text, "ring")
    lpf = netlist.subcircuit(cells_text, "lpf")
    drop = {index for index, _, _, cell in top.instances() if cell in DROPPED}
    ring_line, ring_nets = netlist.instance_of(top, "ring")
    lpf_line, lpf_nets = netlist.instance_of(top, "lpf")
    vref = lpf_nets[lpf.ports.index("vref")]
    lines = []
    for index, line in enumerate(top.lines):
        if index in drop:
            continue
        if index == ring_line:
            line = f"xring {' '.join(ring_nets)} ring_metered"
        elif index == lpf_line:
            nets = list(lpf_nets)
            nets[lpf.ports.index("vref")] = "vref_offset"
            line = f"xlpf {' '.join(nets)} lpf"
            lines.append(f"vvp vref_offset {vref} dc 0")
        lines.append(line)
    top.lines = lines
    return settling.metered_ring(ring) + top.text("pll_tuning")


def ring_deck(includes, top_text, settings, vdd, stop_ns=STOP_NS, reload=True):
    """Tuning runs of the reduced pll, one transient a (band, code, vp offset), each written to
    tune_INDEX.raw; the models load once and later settings are reached by alter."""
    band, code, offset = settings[0]
    levels = base_levels(band, code)
    del levels["reload"]
    ports = " ".join(PLL_PORTS).replace(" vss", " 0")
    low, high = RELOAD_NS
    reload_source = "vreload_a reload_a 0 {vdd}"
    if reload:
        corners = f"0 {{vdd}} {low}n {{vdd}} {low + 0.1}n 0 {high}n 0 {high + 0.1}n {{vdd}}"
        reload_source = f"vreload_a reload_a 0 pwl({corners})"
    lines = [
        "brefab ring tuning on the reduced pll",
        *[f".include {path}" for path in includes],
        top_text,
        "vdd vdd 0 {vdd}",
        "vclk vdd_clk 0 {vdd}",
        "vlogic vdd_logic 0 {vdd}",
        "vref_in ref_in 0 0",
        pin_sources(levels),
        reload_source,
        "xdrive_reload reload_a 0 0 vdd_logic vdd_logic reload sky130_fd_sc_hd__inv_1",
        f"xpll {ports} pll_tuning",
        "cspine clk_out 0 1p",
        fb_pin_load(),
        ".control",
        "set num_threads=1",
    ]
    for index, (band, code, offset) in enumerate(settings):
        if index:
            for pin, level in base_levels(band, code).items():
                if pin.startswith(("band", "code")):
                    lines.append(f"alter v{pin} dc={vdd if level else 0}")
        lines += [
            f"alter @v.xpll.vvp[dc] = {offset}",
            f"tran 2p {stop_ns}n 0 20p",
            f"write tune_{index}.raw v(xpll.osc) v(xpll.fb_loop) v(reload) {' '.join(METERS)}",
            "destroy all",
        ]
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def read_ring_run(path, band, code, offset, vdd, settle_ns=SETTLE_NS, reload=True):
    """Frequency, control current and divider timing of one tuning run."""
    plot = raw.read_last(path)
    t = plot["time"]
    osc = measure.edges(t, plot["v(xpll.osc)"], vdd / 2)
    start = settle_ns * 1e-9
    counted = osc[osc >= start]
    if counted.size < 9:
        raise measure.MeasureError(f"{path}: {counted.size} oscillator edges after {settle_ns} ns")
    frequency = (counted.size - 1) / (counted[-1] - counted[0])
    currents = [measure.average(t, plot[meter], counted[0], counted[-1]) for meter in METERS if meter in plot]
    current = settling.effective(*currents) if len(currents) == 2 else currents[0]

    delays = []
    first_fb = float("nan")
    if reload:
        falls = measure.edges(t, plot["v(reload)"], vdd / 2, rising=False)
        fb = measure.edges(t, plot["v(xpll.fb_loop)"], vdd / 2)
        released = fb[fb > falls[-1]] if falls.size else fb[:0]
        if released.size == 0:
            raise measure.MeasureError(f"{path}: no fb edge after reload")
        first_fb = float(released[0] - falls[-1])
        for edge in fb[fb > start]:
            before = osc[osc < edge]
            if before.size < 4:
                raise measure.MeasureError(f"{path}: fewer than 4 oscillator edges before fb at {edge:g} s")
            delays.append([float(edge - before[-1 - back]) for back in range(4)])
    return RingRun(band, code, offset, float(frequency), float(current), delays, first_fb)


def divider_delay(runs):
    """Delay from the oscillator edge that ends a count to the fb edge.

    The edge is the one whose delay stays the same across runs at different frequencies,
    because the divider's delay is a chain of gates and not a number of periods.
    """
    samples = [delay for run in runs for delay in run.delays]
    if len(samples) < 2:
        raise measure.MeasureError("fewer than 2 fb edges to time the divider")
    table = np.array(samples)
    spread = table.std(axis=0)
    back = int(np.argmin(spread))
    return float(table[:, back].mean()), back


def fit_ring(runs, degree=2):
    """Frequency against control current, least squares in the current scaled to its mean."""
    current = np.array([run.current for run in runs])
    frequency = np.array([run.frequency for run in runs])
    if current.size < degree + 2:
        raise measure.MeasureError(f"{current.size} tuning points for a degree-{degree} fit")
    scale = current.mean()
    coefficients = np.polyfit(current / scale, frequency, degree)
    error = np.max(np.abs(np.polyval(coefficients, current / scale) - frequency) / frequency)
    return tuple(float(value) for value in coefficients), float(scale), float(error)


def tune_ring(ctx, target, run_spice, vdd, band=None):
    """Band nearest target at code 128 by bisection unless a band is given, then the ring's
    current-to-frequency curve and the divider's timing in that band from settled runs at two
    codes, at the code interpolated between them and at vp = vref +- 0.3 V there. A given band
    whose interpolated code lies beyond 16 to 239 is replaced by bisection."""
    includes = ctx.includes()
    top = tuning_pll((ROOT / "analog" / "pll.sp").read_text(), Path(ctx.netlist).read_text())
    short = {}

    def frequency(band):
        if band not in short:
            name = f"tune_band_{band}"
            run_spice(name, ring_deck(includes, top, [(band, 128, 0.0)], vdd, stop_ns=26, reload=False))
            try:
                short[band] = read_ring_run(ctx.folder / "tune_0.raw", band, 128, 0.0, vdd, 5, False).frequency
            except measure.MeasureError:
                short[band] = 0.0
        return short[band]

    # frequency falls as the band rises; a ring too slow to count reads 0
    given = band is not None
    if not given:
        low, high = 0, 31
        while high - low > 1:
            middle = (low + high) // 2
            if frequency(middle) >= target:
                low = middle
            else:
                high = middle
        band = min((abs(frequency(candidate) - target), candidate) for candidate in (low, high))[1]

    def settled(name, settings):
        run_spice(name, ring_deck(includes, top, settings, vdd))
        return [read_ring_run(ctx.folder / f"tune_{index}.raw", *setting, vdd)
                for index, setting in enumerate(settings)]

    bracket = settled("tune_codes", [(band, 96, 0.0), (band, 160, 0.0)])
    slope = (bracket[1].frequency - bracket[0].frequency) / 64
    if slope <= 0:
        raise measure.MeasureError(f"band {band} does not tune with the code: {bracket}")
    estimate = 96 + (target - bracket[0].frequency) / slope
    if given and not 16 <= estimate <= 239:
        return tune_ring(ctx, target, run_spice, vdd)
    middle = int(round(np.clip(estimate, 0, 255)))
    final = settled("tune_final", [(band, middle, 0.0), (band, middle, -0.3), (band, middle, 0.3)])
    code = float(np.clip(middle + (target - final[0].frequency) / slope, 0, 255))

    runs = bracket + final
    fit, scale, error = fit_ring(runs)
    delay, _ = divider_delay(runs)
    currents = [run.current for run in runs]
    # the divider restarts on the first oscillator edge after reload falls, so its first fb edge
    # moves by up to a period with the ring's phase; the runs' mean in cycles stands for it
    start = float(np.mean([run.frequency * (run.first_fb - delay) for run in runs]))
    return RingTuning(band, code, runs, (fit, scale), error, delay, start, (min(currents), max(currents)))


def code_line(runs):
    """(slope, intercept) of the control current against the code, a line through the runs at vp = vref."""
    points = [(run.code, run.current) for run in runs if run.offset == 0.0]
    codes = np.array([code for code, _ in points], float)
    currents = np.array([current for _, current in points], float)
    if np.unique(codes).size < 2:
        raise measure.MeasureError(f"{np.unique(codes).size} codes at vp = vref, 2 needed for the current line")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise measure.MeasureError(f"control currents {currents.tolist()} are not all positive")
    slope, intercept = np.polyfit(codes, currents, 1)
    if slope <= 0:
        raise measure.MeasureError(f"the control current does not rise with the code: {points}")
    return float(slope), float(intercept)


def band_row(tuning, codes):
    """Frequencies (Hz) of the tuned band at codes, vp = vref: the fitted curve of the control
    current, the current taken on its line against the code."""
    slope, intercept = code_line(tuning.runs)
    coefficients, scale = tuning.fit
    row = [float(np.polyval(coefficients, (intercept + slope * code) / scale)) for code in codes]
    if any(value <= 0 for value in row) or any(second <= first for first, second in zip(row, row[1:])):
        raise measure.MeasureError(f"the fitted ring does not rise with the code: {row}")
    return row


def nearest_band(column, target):
    """Band search at one code: the last band at or above target (band 0 if none), then the
    nearer of it and the band after it; column maps band to frequency, bands from 0 on."""
    if not column or min(column) != 0 or sorted(column) != list(range(len(column))):
        raise measure.MeasureError(f"bands {sorted(column)} do not run from 0 without a gap")
    faster = [band for band, frequency in column.items() if frequency >= target]
    low = max(faster) if faster else 0
    candidates = [band for band in (low, low + 1) if band in column]
    return min(candidates, key=lambda band: (abs(column[band] - target), band))


def band_column(ctx, target, code=128):
    """Frequencies at code of the bands from 0 on, a group of bands a transient on the model's
    ring bench, until a band runs below target; and the band nearest target."""
    from brefab import params
    guess = params.RingGuess(params.estimate_ring(ctx))
    lean = params.lean(ctx)
    column = {}
    for first in range(0, params.BANDS, params.GROUP):
        bands = list(range(first, min(first + params.GROUP, params.BANDS)))
        name = f"tune_c{code}_b{first}"
        lines, segments = params.band_sweep(guess, bands, code, name)
        title = f"ring bands {bands[0]} to {bands[-1]} at code {code}"
        params.run(lean, f"band_column_b{first}", params.oscillator_deck(lean, title, [lines], params.SOLVER))
        column.update(zip(bands, params.segment_frequencies(segments, params.ring_edges(lean, name))))
        if column[bands[-1]] < target:
            break
    return column, nearest_band(column, target)
