"""Closed loop at N = 16: every analog block as transistors, the logic in d_cosim."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brefab import deck, measure, raw, tuning
from brefab.pins import CONTROL_PINS, PLL_PORTS

ROOT = Path(__file__).resolve().parent.parent
FREF = 50e6
DIVIDE = 16
TSTOP_NS = 4600
TMAX_PS = 25
STEP_WINDOW_NS = 1000
START_STEP_NS = 2.5
SAMPLES = 40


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
    """Write and run one deck in the run folder; its log must show no error."""
    (ctx.folder / f"{name}.sp").write_text(text)
    code, log = deck.run_ngspice(f"{name}.sp", ctx.folder)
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
    loop_word = 6 | (1 << 4)
    # fb returns about 3.5 ns after the reloading edge (logic output path and divider restart),
    # so delaying the reference by 2.5 ns on the edge that enables the pump leaves about 1 ns
    parameters = {"BAND": preset.band, "CODE": code_word, "TRIM": 8, "DIVN": DIVIDE, "LOOP": loop_word,
                  "START_STEP": START_STEP_NS}
    command = ["iverilog", "-g2012", "-o", "loop_top.vvp", "-s", "loop_top"]
    for name, value in parameters.items():
        command += ["-P", f"loop_top.{name}={value}"]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    command.append(str(ROOT / "benches" / "loop_top.sv"))
    run_checked(command, ctx.folder)


def loop_deck(ctx):
    vdd = ctx.vdd
    ports = " ".join(PLL_PORTS).replace(" vss", " 0")
    inverted = " ".join(f"{pin}_n" for pin in CONTROL_PINS)
    analog = " ".join(f"{pin}_a" for pin in CONTROL_PINS)
    inverters = "\n".join(
        f"xdrive_{pin} {pin}_a 0 0 vdd_logic vdd_logic {pin} sky130_fd_sc_hd__inv_1" for pin in CONTROL_PINS)
    lines = [
        "brefab closed loop at n = 16",
        *[f".include {path}" for path in ctx.includes()],
        "vdd vdd 0 {vdd}",
        "vclk vdd_clk 0 {vdd}",
        "vlogic vdd_logic 0 {vdd}",
        "ven en 0 {vdd}",
        f"xpll {ports} pll",
        "cspine clk_out 0 1p",
        "",
        "* logic and reference",
        f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)",
        f".model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 "
        "t_rise=100p t_fall=100p)",
        '.model ctrl d_cosim simulation="ivlng" sim_args=["loop_top.vvp"]',
        "asense [ref bb_late win_early win_late] [ref_d late_d early_d lag_d] to_logic",
        f"actrl [ref_d late_d early_d lag_d] [ref_src_d done_d {inverted}] ctrl",
        f"aout [ref_src_d done_d {inverted}] [ref_src done {analog}] to_pins",
        "rsource ref_src ref_in 50",
        inverters,
        "",
        ".save v(ref) v(xpll.fb) v(xpll.vp) v(xpll.osc) v(clk_out) v(done) i(vdd) i(vclk)",
        ".control",
        "set num_threads=1",
        # the bridges and d_cosim would cut trtol to 1 for the whole circuit; tmax sets the step here
        "set xtrtol=7",
        "rusage",
        # the bench logic raises done 52 cycles after the reference step, which ends the run
        f"stop when v(done) > {vdd / 2}",
        f"tran 5p {TSTOP_NS}n 0 {TMAX_PS}p",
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


def run(ctx):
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
    return figures


def measure_loop(ctx, log):
    vdd = ctx.vdd
    cycles, events = parse_logic_log((ctx.folder / "loop_logic.log").read_text())
    plot = raw.read_last(ctx.folder / "loop.raw")
    t = plot["time"]
    ref = measure.edges(t, plot["v(ref)"], vdd / 2)
    fb = measure.edges(t, plot["v(xpll.fb)"], vdd / 2)
    falls = measure.edges(t, plot["v(xpll.fb)"], vdd / 2, rising=False)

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
    if hold and step and hold["time"] < step[1]:
        core = measure.supply_power(t, plot["i(vdd)"], vdd, hold["time"], step[1])
        spine = measure.supply_power(t, plot["i(vclk)"], vdd, hold["time"], step[1])
        figures["power_mw"] = core + spine
        figures["outbuf_power_mw"] = spine

    widths = high_times(fb[fb > acquisition[0]], falls)
    if widths.size:
        figures["fb_high_ns"] = float(widths.min()) * 1e9

    # step response, sampled at each reference edge for 1 us
    if step:
        after = ref[ref > step[1]][: int(STEP_WINDOW_NS * 1e-9 * FREF)]
        response = measure.phase_error(after, fb)
        np.savetxt(ctx.folder / "step_response.csv",
                   np.column_stack([after - after[0], response]), delimiter=",",
                   header="time_s,phase_error_s (transistor loop, fb minus ref)")
        figures["step_peak_ps"] = float(response[np.argmax(np.abs(response))]) * 1e12

    figures["cpu_s"] = cpu_seconds(log)
    return figures


def cpu_seconds(log):
    times = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    return float(times[-1]) if times else float("nan")
