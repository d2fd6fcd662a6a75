"""Closed loop at N = 16 with the logic in d_cosim, whole on transistors or in the two-run form."""

import json
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brefab import cycles, deck, measure, model, raw, settling, tuning
from brefab.pins import CONTROL_PINS, LOGIC_INPUTS, PLL_PORTS, fb_pin_load

ROOT = Path(__file__).resolve().parent.parent
FREF = 50e6
DIVIDE = 16
TSTOP_NS = 9000  # a cap: the run stops once the step has been followed
TMAX_PS = 25
SETTLING_TMAX_PS = 100
SETTLING_STOP_NS = 9000
STEP_WINDOW_NS = 1000
START_STEP_NS = 2.5
STEP_PS = 100
SAMPLES = 40
# band step of the bands the model's step response does not run in
MODEL_BAND_STEP = 0.25


class SimulationFailed(RuntimeError):
    """ngspice or the logic compiler failed, or a run left no usable output."""


@dataclass
class Preset:
    band: int
    code: float
    frequency: float


def run_checked(command, folder):
    process = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if process.returncode != 0:
        raise SimulationFailed(f"{command[0]} failed: {process.stdout[-2000:]}{process.stderr[-2000:]}")
    return process.stdout


def spice(ctx, name, text):
    """Write and run one deck in the run folder; its log must show no error. The CPU time of the
    run is kept in ctx.cpu under its name."""
    (ctx.folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    code, log = deck.run_ngspice(f"{name}.sp", ctx.folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if hasattr(ctx, "cpu"):
        ctx.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    fatal = [line for line in log.splitlines()
             if re.search(r"(?i)\b(fatal|aborted|singular matrix|timestep too small)\b", line)]
    if code != 0 or fatal:
        raise SimulationFailed(f"{name}: exit {code}; {' / '.join(fatal[:3])}")
    return log


def find_preset(ctx, target):
    """Band nearest target at code 128 by bisection, then the code inside it by secant steps."""
    includes = ctx.includes()
    measured = {}

    def frequency(band, code, settled=False):
        key = (band, code, settled)
        if key not in measured:
            # the bias lines and vref take tens of ns to settle once the ring starts, which moves
            # the frequency by about 1%: the band is chosen from short runs, the code from settled ones
            timing = dict(tstop_ns=75, settle_ns=40, count=25) if settled else {}
            text = tuning.deck(includes, [(band, code)], ctx.vdd, **timing)
            log = spice(ctx, f"tune_{band}_{code}{'_settled' if settled else ''}", text)
            measured[key] = tuning.frequencies(log, 1)[0] or 0.0
        return measured[key]

    # frequency falls as the band rises; a ring too slow to count reads 0
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle, 128) >= target:
            low = middle
        else:
            high = middle
    candidates = [(abs(frequency(band, 128) - target), band) for band in (low, high)]
    band = min(candidates)[1]

    # code by secant steps on settled runs, from a bracket of 96 and 160
    points = [(code, frequency(band, code, settled=True)) for code in (96, 160)]
    for _ in range(2):
        (code_a, freq_a), (code_b, freq_b) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
        if freq_a <= 0 or freq_b <= 0 or freq_a == freq_b:
            raise SimulationFailed(f"band {band} does not tune with the code: {points}")
        code = code_a + (target - freq_a) * (code_b - code_a) / (freq_b - freq_a)
        code = float(np.clip(code, 0, 255))
        if any(abs(code - known) < 0.5 for known, _ in points):
            break
        points.append((int(round(code)), frequency(band, int(round(code)), settled=True)))
    return Preset(band, code, target)


def compile_logic(ctx, preset):
    code_word = int(round(preset.code * 256))
    loop_word = 0x0816
    # fb returns about 3.5 ns after the reloading edge (logic output path and divider restart),
    # so delaying the reference by 2.5 ns on the edge that enables the pump leaves about 1 ns
    parameters = {"BAND": preset.band, "CODE": code_word, "TRIM": -1, "DIVN": DIVIDE, "LOOP": loop_word,
                  "START_STEP": START_STEP_NS}
    command = ["iverilog", "-g2012", "-o", "loop_top.vvp", "-s", "loop_top"]
    for name, value in parameters.items():
        command += ["-P", f"loop_top.{name}={value}"]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    command.append(str(ROOT / "benches" / "loop_top.sv"))
    run_checked(command, ctx.folder)


def logic_inputs():
    """pll pins bridged into the bench logic, in its port order."""
    return [LOGIC_INPUTS[name] for name in ("ref_clk", "bb_late", "win_early", "win_late", "fb_clk")]


def loop_deck(ctx, top="pll", models="", tmax_ps=TMAX_PS, saves=(), trtol_seven=True, stop_ns=TSTOP_NS):
    vdd = ctx.vdd
    ports = " ".join(PLL_PORTS).replace(" vss", " 0")
    inverted = " ".join(f"{pin}_n" for pin in CONTROL_PINS)
    analog = " ".join(f"{pin}_a" for pin in CONTROL_PINS)
    inverters = "\n".join(
        f"xdrive_{pin} {pin}_a 0 0 vdd_logic vdd_logic {pin} sky130_fd_sc_hd__inv_1" for pin in CONTROL_PINS)
    sensed = logic_inputs()
    digital = " ".join(f"{node}_d" for node in sensed)
    lines = [
        "brefab closed loop at n = 16",
        *[f".include {path}" for path in ctx.includes()],
        models,
        "vdd vdd 0 {vdd}",
        "vclk vdd_clk 0 {vdd}",
        "vlogic vdd_logic 0 {vdd}",
        "ven en 0 {vdd}",
        f"xpll {ports} {top}",
        "cspine clk_out 0 1p",
        fb_pin_load(),
        "",
        "* logic and reference",
        f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)",
        f".model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 "
        "t_rise=100p t_fall=100p)",
        '.model ctrl d_cosim simulation="ivlng" sim_args=["loop_top.vvp"]',
        f"asense [{' '.join(sensed)}] [{digital}] to_logic",
        f"actrl [{digital}] [ref_src_d done_d {inverted}] ctrl",
        f"aout [ref_src_d done_d {inverted}] [ref_src done {analog}] to_pins",
        "rsource ref_src ref_in 50",
        inverters,
        "",
        f".save v(ref) v(xpll.fb_loop) v(xpll.vp) v(xpll.osc) v(clk_out) v(done) i(vdd) i(vclk) {' '.join(saves)}",
        ".control",
        "set num_threads=1",
        # the bridges and d_cosim would cut trtol to 1 for the whole circuit; tmax sets the step here
        *(["set xtrtol=7"] if trtol_seven else []),
        "rusage",
        # the bench logic raises done 52 cycles after the reference step, which ends the run
        f"stop when v(done) > {vdd / 2}",
        f"tran 5p {stop_ns}n 0 {tmax_ps}p",
        "write loop.raw",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_logic_log(text):
    """Cycles and events of the bench logic's log; lines before reset may hold x."""
    cycles = []
    events = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "cycle" and len(parts) == 13:
            if not cycles and any(part in ("x", "z") for part in parts[3:]):
                continue
            try:
                cycle, time = int(parts[1]), float(parts[2]) * 1e-9
                mode, locked, loss, gear, code, accumulator, late, early, lag, cp_en = map(int, parts[3:])
            except ValueError:
                raise SimulationFailed(f"unreadable logic log line: {line!r}") from None
            cycles.append(dict(cycle=cycle, time=time, mode=mode, locked=locked, loss=loss, gear=gear,
                               code=code, accumulator=accumulator, late=late, early=early, lag=lag,
                               cp_en=cp_en))
        elif parts[0] in ("start_step", "hold_step") and len(parts) == 3:
            events[parts[0]] = (int(parts[1]), float(parts[2]) * 1e-9)
        else:
            raise SimulationFailed(f"unreadable logic log line: {line!r}")
    if not cycles:
        raise SimulationFailed("the logic wrote no cycles")
    return cycles, events


def lock_figures(cycles, events, end_time):
    """Lock and hold cycles counted from the enabling edge, and whether the run held lock.

    Lock holds when it was asserted, hold began before the reference step, the step was
    followed by a full window, and the last cycle is still locked with no loss of lock.
    """
    start = events.get("start_step")
    if start is None:
        raise SimulationFailed("the loop was never enabled")
    lock = next((entry for entry in cycles if entry["locked"]), None)
    hold = next((entry for entry in cycles if entry["mode"] == 2), None)
    step = events.get("hold_step")
    last = cycles[-1]
    window = (end_time - step[1]) * 1e9 if step else 0.0
    held = bool(lock and hold and step and hold["time"] < step[1] and window >= STEP_WINDOW_NS - 1
                and last["locked"] and not last["loss"])
    return {
        "lock_cycle": lock["cycle"] - start[0] if lock else -1,
        "hold_cycle": hold["cycle"] - start[0] if hold else -1,
        "step_window_ns": window,
        "locked": int(held),
    }


def static_phase_error(cycles, ref, fb):
    """Mean fb - ref (s) over the last 40 cycles of the 1/256 gear before hold, or None."""
    hold = next((entry for entry in cycles if entry["mode"] == 2), None)
    if hold is None:
        return None
    fine = [entry for entry in cycles if entry["gear"] == 4 and entry["mode"] == 1
            and entry["time"] < hold["time"]]
    if len(fine) < SAMPLES:
        return None
    times = np.array([entry["time"] for entry in fine[-SAMPLES:]])
    ref = np.asarray(ref, float)
    edges = ref[np.abs(ref[None, :] - times[:, None]).argmin(axis=1)]
    return float(np.mean(measure.phase_error(edges, fb)))


def high_times(rises, falls):
    """Width of every pulse that starts at a rise in rises and ends at the next fall."""
    falls = np.asarray(falls, float)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def count_devices(netlist_text, top="pll"):
    """Kit device instances under top, with standard cells counted by their transistors."""
    children = {}
    current = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            children[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            names = [word.lower() for word in words[1:] if "=" not in word]
            if names:
                children[current].append(names[-1])
    if top not in children:
        raise SimulationFailed(f"no subcircuit {top} in the netlist")

    memo = {}

    def count(name):
        if name not in memo:
            memo[name] = sum(count(child) if child in children else int(child.startswith("sky130_fd_pr__"))
                             for child in children[name])
        return memo[name]

    return count(top)


def run_full(ctx):
    """The whole transistor loop in one run."""
    target = FREF * DIVIDE
    preset = find_preset(ctx, target)
    compile_logic(ctx, preset)
    log = spice(ctx, "loop", loop_deck(ctx))
    figures = {"preset_band": preset.band, "preset_code": round(preset.code, 3)}
    figures.update(measure_loop(ctx, log))
    if "code_at_hold" in figures:
        figures["code_error_at_hold"] = figures["code_at_hold"] - preset.code
    if not ctx.behavioural:
        text = "".join(Path(path).read_text() + "\n" for path in ctx.includes()[1:])
        figures["devices"] = count_devices(text)
        figures.update(full_agreement(ctx, figures))
    return figures


def full_agreement(ctx, figures):
    """The model's step response against the whole transistor loop's, with parameters measured here."""
    parameters, missing = model_parameters(ctx)
    if parameters is None:
        raise SimulationFailed(f"no model parameters: {missing}")
    agreement, missing = model_agreement(ctx, figures, parameters)
    if missing:
        return {}
    return agreement


def measure_loop(ctx, log, transistors=True):
    vdd = ctx.vdd
    cycles, events = parse_logic_log((ctx.folder / "loop_logic.log").read_text())
    plot = raw.read_last(ctx.folder / "loop.raw")
    t = plot["time"]
    ref = measure.edges(t, plot["v(ref)"], vdd / 2)
    fb = measure.edges(t, plot["v(xpll.fb_loop)"], vdd / 2)
    falls = measure.edges(t, plot["v(xpll.fb_loop)"], vdd / 2, rising=False)

    figures = lock_figures(cycles, events, t[-1])
    start = events["start_step"]
    acquisition = ref[ref > start[1]]
    if acquisition.size == 0:
        raise SimulationFailed("no reference edge after the loop was enabled")
    figures["initial_phase_error_ps"] = measure.phase_error(acquisition[:1], fb)[0] * 1e12

    error = static_phase_error(cycles, ref, fb)
    if error is not None:
        figures["static_phase_error_ps"] = error * 1e12
    hold = next((entry for entry in cycles if entry["mode"] == 2), None)
    if hold:
        figures["code_at_hold"] = hold["code"]

    # power over the hold cycles before the step
    step = events.get("hold_step")
    if transistors and hold and step and hold["time"] < step[1]:
        core = measure.supply_power(t, plot["i(vdd)"], vdd, hold["time"], step[1])
        spine = measure.supply_power(t, plot["i(vclk)"], vdd, hold["time"], step[1])
        figures["power_mw"] = core + spine
        figures["outbuf_power_mw"] = spine

    widths = high_times(fb[fb > acquisition[0]], falls)
    if transistors and widths.size:
        figures["fb_high_ns"] = float(widths.min()) * 1e9

    # step response, sampled at each reference edge for 1 us
    if step:
        after = ref[ref > step[1]][: int(STEP_WINDOW_NS * 1e-9 * FREF)]
        response = measure.phase_error(after, fb)
        np.savetxt(ctx.folder / "step_response.csv",
                   np.column_stack([after - after[0], response]), delimiter=",",
                   header=f"time_s,phase_error_s ({'transistor' if transistors else 'settling'} loop, fb minus ref)")
        figures["step_peak_ps"] = float(response[np.argmax(np.abs(response))]) * 1e12

    figures["cpu_s"] = cpu_seconds(log)
    return figures


def cpu_seconds(log):
    times = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    return float(times[-1]) if times else float("nan")


def fit_behaviour(ctx, ring, frequency):
    """Behavioural oscillator and divider for the tuned band, with the line delay set so that
    the model's fb follows the phase by the transistor divider's delay under the same load."""
    behaviour = settling.behaviour_from(ring)
    cells = Path(ctx.netlist).read_text()
    pll_text = (ROOT / "analog" / "pll.sp").read_text()
    models = settling.settling_pll(pll_text, cells, behaviour)
    spice(ctx, "model_delay", settling.model_delay_deck(ctx.includes(), models, behaviour, ctx.vdd, frequency))
    own = settling.model_delay(ctx.folder / "model_delay.raw", ctx.vdd)
    behaviour.line_delay = ring.divider_delay - own
    if behaviour.line_delay <= 0:
        raise SimulationFailed(f"the behavioural divider's own delay {own:g} s exceeds the divider's "
                               f"{ring.divider_delay:g} s")
    return behaviour


def run_settling(ctx, ring, behaviour):
    """Settling run: the loop deck and logic with the behavioural oscillator and divider."""
    preset = Preset(ring.band, ring.code, FREF * DIVIDE)
    compile_logic(ctx, preset)
    cells = Path(ctx.netlist).read_text()
    models = settling.settling_pll((ROOT / "analog" / "pll.sp").read_text(), cells, behaviour)
    saves = ["v(xpll.xring.effective)", "v(xpll.xdivider.line_b)",
             *[f"v(band{index})" for index in range(5)]]
    # trtol stays at the bridges' 1 here, which places the behavioural fb edges within a few ps
    # under the long step limit
    text = loop_deck(ctx, top="pll_settling", models=models, tmax_ps=SETTLING_TMAX_PS, saves=saves,
                     trtol_seven=False, stop_ns=SETTLING_STOP_NS)
    log = spice(ctx, "settling", text)
    figures = measure_loop(ctx, log, transistors=False)
    figures["cpu_s"] = ctx.cpu["settling"]
    if "code_at_hold" in figures:
        figures["code_error_at_hold"] = figures["code_at_hold"] - preset.code

    # from the enabling edge on, the behavioural ring holds only in the tuned band; the time it
    # spends beyond the tuned currents by more than a quarter of their range is printed
    plot = raw.read_last(ctx.folder / "loop.raw")
    t = plot["time"]
    entries, events = parse_logic_log((ctx.folder / "loop_logic.log").read_text())
    enabled = t > events["start_step"][1]
    band = sum((plot[f"v(band{index})"] > ctx.vdd / 2).astype(int) << index for index in range(5))
    figures["band_changed"] = int(np.any(band[enabled] != ring.band))
    current = plot["v(xpll.xring.effective)"] * behaviour.scale
    low, high = ring.current_range
    margin = 0.25 * (high - low)
    outside = enabled & ((current < low - margin) | (current > high + margin))
    figures["current_outside_fit_ns"] = float(np.sum(np.diff(t) * outside[1:])) * 1e9

    # numerical check of the behavioural divider: the delay from phase to fb edge in hold
    hold = next((entry["time"] for entry in entries if entry["mode"] == 2), None)
    held = t > (hold if hold is not None else t[-1])
    if hold is not None:
        fb = measure.edges(t, plot["v(xpll.fb_loop)"], ctx.vdd / 2)
        figures["fb_timing_spread_ps"] = 1e12 * settling.fb_timing_spread(
            t[held], plot["v(xpll.xdivider.line_b)"][held], fb[fb > hold])

    # the fitted curve must hold wherever the figures are taken, from hold on
    figures["passed"] = int(figures["locked"] == 1 and not figures["band_changed"]
                            and not np.any(outside & held))
    return figures


def run_transistors(ctx, ring):
    """Transistor run: the whole pll at the tuned band and code, ten cycles from lock."""
    code = int(round(ring.code))
    pll_text = (ROOT / "analog" / "pll.sp").read_text()
    spice(ctx, "transistor", cycles.deck(ctx.includes(), pll_text, ring.band, code, ctx.vdd))
    try:
        checked, counts, figures = cycles.check(ctx.folder / "transistor.raw", ctx.vdd, DIVIDE)
    except (cycles.CycleCheckError, measure.MeasureError, raw.RawFileError) as error:
        raise SimulationFailed(f"transistor run: {error}") from None
    with open(ctx.folder / "transistor_cycles.csv", "w") as table:
        table.write("# transistor run, fb minus ref at the pfd inputs; pump is up minus down high time\n")
        table.write("offset_ps,error_ps,pump_ps,bb_late,win_early,win_late\n")
        for cycle in checked:
            table.write(f"{cycle.offset_ps:g},{cycle.error_ps:.2f},{cycle.pump_ps:.2f},{cycle.bb_late},"
                        f"{cycle.win_early},{cycle.win_late}\n")
    figures.update({
        "code": code,
        "fb_periods_wrong": sum(count != DIVIDE for count in counts),
        "fb_periods_counted": len(counts),
        "cycles_wrong_sign": sum(np.sign(cycle.pump_ps) != np.sign(cycle.error_ps)
                                 or cycle.bb_late != int(cycle.error_ps > 0) for cycle in checked),
        "smallest_error_ps": min(abs(cycle.error_ps) for cycle in checked),
        "passed": cycles.judge(checked, counts, DIVIDE),
        "cpu_s": ctx.cpu["transistor"],
    })
    return figures


def model_parameters(ctx):
    """(parameters of the loop model from the block benches at this corner, None), or (None, the
    reason they are missing)."""
    # params imports this module, so it is loaded here
    try:
        from brefab import params
    except ImportError as error:
        return None, f"the model's block benches could not be loaded ({error})"
    values = params.measure(ctx)
    return model.Parameters.from_dict({key: values[key] for key in params.KEYS}), None


def step_parameters(ctx, ring):
    """Parameters of the loop model for its step response in hold in the tuned band: the ring's
    curve from the tuning runs, k_p from a run at the tuned code with vp stepped about vref, the pump,
    filter, reset pulse, divider delay and samplers from their block benches at this corner.

    Band search in the model must keep the tuned band, the only one the step response runs in, so
    the other bands carry the tuned band's curve MODEL_BAND_STEP apart. The step response runs at
    the corner's vdd, where the supply gain does not enter.
    """
    # bench and params import this module, so they are loaded here
    from brefab import bench, params
    folder = bench.subfolder(ctx, "params")
    pump = params.pump(folder)
    samplers = params.samplers(folder)
    row = tuning.band_row(ring, params.RING_CODES)
    # k_p at the operating point: the slope at vp = vref at the tuned code, on the drawn ring
    kp = params.operating_kp(folder, ring.band, int(round(ring.code)), DIVIDE * FREF)
    table = [[value * (1 + MODEL_BAND_STEP) ** (ring.band - band) for value in row] for band in range(model.BANDS)]
    values = {
        "corner": ctx.corner, "vdd": ctx.vdd, "fref": FREF, "vref": pump["vref"],
        "ring_codes": list(params.RING_CODES), "ring_hz": table, "kp_bands": [ring.band],
        "kp_per_v": [kp], "supply_per_v": 0.0,
        "icp_up_a": pump["icp_up_a"], "icp_dn_a": pump["icp_dn_a"], "t_reset_s": pump["t_reset_s"],
        "r_ohm": pump["r_ohm"], "c2_f": pump["c2_f"], **samplers, "t_div_s": pump["t_div_s"],
    }
    try:
        parameters = model.Parameters.from_dict(values)
    except ValueError as error:
        raise SimulationFailed(f"model parameters: {error}") from None
    kept = model.choose_band(parameters, DIVIDE)
    if kept != ring.band:
        raise SimulationFailed(f"band search in the model keeps band {kept}, not the tuned band {ring.band}")
    return parameters


def table_trim(band):
    """The pump trim that the logic applies in band: its entry in the RTL's gain trim table out of reset."""
    # pump_bench imports this module, so it is loaded here
    from brefab.pump_bench import typical_trims
    return typical_trims()[band]


def parameter_figures(parameters, band):
    """The parameters the step response takes, as printed figures, the pump at the trim the logic applies."""
    code = model.lock_code(parameters, band, DIVIDE)
    trim = table_trim(band)
    return {
        "kp_per_v": parameters.kp(band),
        "trim": trim,
        "icp_r_kp": parameters.icp(trim) * parameters.r_ohm * parameters.kp(band),
        "lsb_pct": 100 * parameters.lsb(band, code),
        "lock_code": code,
        "icp_up_ua": parameters.icp_up_a[trim] * 1e6,
        "icp_dn_ua": parameters.icp_dn_a[trim] * 1e6,
        "r_kohm": parameters.r_ohm * 1e-3,
        "c2_pf": parameters.c2_f * 1e12,
        "t_reset_ps": parameters.t_reset_s * 1e12,
        "t_div_ps": parameters.t_div_s * 1e12,
        "tau_early_ps": parameters.tau_early_s * 1e12,
        "tau_late_ps": parameters.tau_late_s * 1e12,
        "offset_ps": parameters.offset_s * 1e12,
    }


def model_agreement(ctx, settled, parameters):
    """Model step response in hold against the settling run's, as a share of the step (%).

    The model's exact lock code is placed so that its level in hold equals the settling run's,
    because that level follows from where the held code happened to fall.
    """
    path = ctx.folder / "step_response.csv"
    if not path.exists() or "code_at_hold" not in settled:
        return {}, "the settling run gave no step response in hold"
    simulated = np.loadtxt(path, delimiter=",", ndmin=2)[:, 1]
    step = STEP_PS * 1e-12

    # the settling run's logic applies the gain trim table's entry for the band
    trim = table_trim(model.choose_band(parameters, DIVIDE))

    def response(fraction):
        return model.step_response(parameters, DIVIDE, trim=trim, step=step, duration=simulated.size / FREF,
                                   fraction=fraction)

    def level(errors):
        return float(np.mean(errors[-10:]))

    low, high = level(response(0.0)[1]), level(response(0.5)[1])
    if high == low:
        raise SimulationFailed("the model's hold level does not move with the code fraction")
    fraction = 0.5 * (level(simulated) - low) / (high - low)
    times, errors = response(fraction)
    count = min(errors.size, simulated.size)
    np.savetxt(ctx.folder / "model_step_response.csv", np.column_stack([times, errors]), delimiter=",",
               header="time_s,phase_error_s (model, fb minus ref)")
    return {
        "model_error_pct": 100 * model.agreement(errors[:count], simulated[:count], step),
        "model_fraction": fraction,
        "model_hold_level_ps": level(errors) * 1e12,
        "hold_level_ps": level(simulated) * 1e12,
    }, None


def run(ctx):
    """The specification's two-run form: the settling run on the behavioural oscillator and
    divider, and ten reference cycles of the transistor pll started in lock."""
    target = FREF * DIVIDE

    # the band nearest the target at code 128, as band search keeps it
    from brefab import bench, params
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    column, band = tuning.band_column(bench.subfolder(ctx, "bands"), target)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    search_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    ring = tuning.tune_ring(ctx, target, lambda name, text: spice(ctx, name, text), ctx.vdd, band)
    behaviour = fit_behaviour(ctx, ring, target)
    figures = {
        "tuning.band_searched": band,
        **{f"tuning.band{index}_mhz": column[index] * 1e-6 for index in sorted(column) if abs(index - band) <= 1},
        "tuning.band": ring.band,
        "tuning.code": round(ring.code, 3),
        "tuning.fit_error_pct": 100 * ring.fit_error,
        "tuning.divider_delay_ps": ring.divider_delay * 1e12,
        "tuning.first_fb_ns": (ring.first_fb_cycles / target + ring.divider_delay) * 1e9,
        "tuning.line_delay_ps": behaviour.line_delay * 1e12,
        "tuning.band_search_cpu_s": search_cpu,
        "tuning.cpu_s": search_cpu + sum(value for name, value in ctx.cpu.items()
                                         if name.startswith(("tune", "model_delay"))),
    }

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameters = step_parameters(ctx, ring)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (ctx.folder / "model_parameters.json").write_text(json.dumps(parameters.to_dict(), indent=1) + "\n")
    for name, value in parameter_figures(parameters, ring.band).items():
        figures[f"model_parameters.{name}"] = value
    figures["model_parameters.cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    settled = run_settling(ctx, ring, behaviour)
    figures.update({f"settling.{name}": value for name, value in settled.items()})
    # the transistor run takes the drawn ring's parallel copies of a transistor as one instance
    transistor = run_transistors(params.lean(ctx), ring)
    figures.update({f"transistor.{name}": value for name, value in transistor.items()})

    notes = ["locked is 1 only when the settling run and the transistor run both pass",
             "static_phase_error_ps comes from the settling run (behavioural oscillator and divider)",
             "power_mw, outbuf_power_mw and fb_high_ns come from the transistor run"]
    agreement, missing = model_agreement(ctx, settled, parameters)
    figures.update({f"settling.{name}": value for name, value in agreement.items()})
    if missing:
        notes.append(f"no model agreement: {missing}")
    else:
        notes.append("model_error_pct compares the loop model with the settling run")

    figures["locked"] = int(settled["passed"] == 1 and transistor["passed"] == 1)
    if "static_phase_error_ps" in settled:
        figures["static_phase_error_ps"] = settled["static_phase_error_ps"]
    for name in ("power_mw", "outbuf_power_mw", "fb_high_ns"):
        figures[name] = transistor[name]
    if "model_error_pct" in agreement:
        figures["model_error_pct"] = agreement["model_error_pct"]
    return figures, notes
