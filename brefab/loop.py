"""Closed loop at N = 16: every analog block as transistors, the logic in d_cosim."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brefab import deck, measure, raw, tuning
from brefab.pins import CONTROL_PINS, LEAF_CELLS, PLL_PORTS

ROOT = Path(__file__).resolve().parent.parent
FREF = 50e6
DIVIDE = 16
TSTOP_NS = 4000
TMAX_PS = 25
STEP_WINDOW_NS = 1000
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
    """Band nearest target at code 128 by bisection, then the code inside it by interpolation."""
    includes = ctx.includes()
    measured = {}

    def frequency(band, code):
        if (band, code) not in measured:
            log = spice(ctx, f"tune_{band}_{code}", tuning.deck(includes, [(band, code)], ctx.vdd))
            measured[(band, code)] = tuning.frequencies(log, 1)[0] or 0.0
        return measured[(band, code)]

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

    codes = np.array([64.0, 192.0])
    found = np.array([frequency(band, int(code)) for code in codes])
    if not np.all(found > 0) or found[1] <= found[0]:
        raise SimulationFailed(f"band {band} does not tune with the code: {found}")
    code = codes[0] + (target - found[0]) * (codes[1] - codes[0]) / (found[1] - found[0])
    return Preset(band, float(np.clip(code, 0, 255.99)), target)


def compile_logic(ctx, preset):
    code_word = int(round(preset.code * 256))
    loop_word = 6 | (1 << 4)
    parameters = {"BAND": preset.band, "CODE": code_word, "TRIM": 8, "DIVN": DIVIDE, "LOOP": loop_word}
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
        f".model to_logic adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} rise_delay=1p fall_delay=1p)",
        f".model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 "
        "t_rise=100p t_fall=100p)",
        '.model ctrl d_cosim simulation="ivlng" sim_args=["loop_top.vvp"]',
        "asense [ref bb_late win_early win_late] [ref_d late_d early_d lag_d] to_logic",
        f"actrl [ref_d late_d early_d lag_d] [ref_src_d {inverted}] ctrl",
        f"aout [ref_src_d {inverted}] [ref_src {analog}] to_pins",
        "rsource ref_src ref_in 50",
        inverters,
        "",
        ".save v(ref) v(xpll.fb) v(xpll.vp) v(xpll.osc) v(clk_out) i(vdd) i(vclk)",
        ".control",
        "set num_threads=1",
        "rusage",
        f"tran 5p {TSTOP_NS}n 0 {TMAX_PS}p",
        "write loop.raw",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_logic_log(path):
    cycles = []
    events = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "cycle" and len(parts) == 13:
            if "x" in parts or "z" in parts:
                continue
            cycle, time = int(parts[1]), float(parts[2]) * 1e-9
            mode, locked, loss, gear, code, accumulator, late, early, lag, cp_en = map(int, parts[3:])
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


def count_devices(netlist_text):
    """Kit devices under pll, counting standard cells by their transistors."""
    subckts = {}
    current = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            model = next((word for word in words[1:] if "=" not in word and word.lower() in subckts or
                          word.lower().startswith("sky130_")), None)
            names = [word.lower() for word in words[1:] if "=" not in word]
            subckts[current].append(names[-1] if names else "")

    memo = {}

    def count(name):
        if name in memo:
            return memo[name]
        total = 0
        for child in subckts.get(name, []):
            if child in subckts:
                total += count(child)
            elif child.startswith("sky130_fd_pr__"):
                total += 1
        memo[name] = total
        return total

    return count("pll")


def run(ctx):
    target = FREF * DIVIDE
    preset = find_preset(ctx, target)
    compile_logic(ctx, preset)
    log = spice(ctx, "loop", loop_deck(ctx))
    figures = {"preset_band": preset.band, "preset_code": round(preset.code, 3)}
    figures.update(measure_loop(ctx, log))
    return figures


def measure_loop(ctx, log):
    vdd = ctx.vdd
    cycles, events = parse_logic_log(ctx.folder / "loop_logic.log")
    plot = raw.read_last(ctx.folder / "loop.raw")
    t = plot["time"]
    ref = measure.edges(t, plot["v(ref)"], vdd / 2)
    fb = measure.edges(t, plot["v(xpll.fb)"], vdd / 2)
    figures = {}

    start = events.get("start_step")
    if start is None:
        raise SimulationFailed("the loop was never enabled")
    acquisition = ref[ref > start[1]]
    if acquisition.size == 0:
        raise SimulationFailed("no reference edge after the loop was enabled")
    errors = measure.phase_error(acquisition, fb)
    figures["initial_phase_error_ps"] = errors[0] * 1e12

    lock = next((entry for entry in cycles if entry["locked"]), None)
    hold = next((entry for entry in cycles if entry["mode"] == 2), None)
    step = events.get("hold_step")
    last = cycles[-1]
    figures["lock_cycle"] = lock["cycle"] - start[0] if lock else -1
    figures["hold_cycle"] = hold["cycle"] - start[0] if hold else -1

    window = (t[-1] - step[1]) * 1e9 if step else 0.0
    figures["step_window_ns"] = window
    held = bool(lock and hold and step and hold["time"] < step[1] and window >= STEP_WINDOW_NS - 1
                and last["locked"] and not last["loss"])
    figures["locked"] = int(held)

    # static error: last 40 cycles of the 1/256 gear before hold
    if hold:
        fine = [entry for entry in cycles if entry["gear"] == 4 and entry["mode"] == 1
                and entry["time"] < hold["time"]]
        if len(fine) >= SAMPLES:
            times = np.array([entry["time"] for entry in fine[-SAMPLES:]])
            edges = np.array([ref[np.argmin(np.abs(ref - time))] for time in times])
            figures["static_phase_error_ps"] = float(np.mean(measure.phase_error(edges, fb))) * 1e12
            figures["code_at_hold"] = hold["code"]
    if "static_phase_error_ps" not in figures:
        figures["static_phase_error_ps"] = float("nan")

    # power over the hold cycles before the step
    if hold and step:
        core = measure.supply_power(t, plot["i(vdd)"], vdd, hold["time"], step[1])
        spine = measure.supply_power(t, plot["i(vclk)"], vdd, hold["time"], step[1])
        figures["power_mw"] = core + spine
        figures["outbuf_power_mw"] = spine
        figures["core_power_mw"] = core

    # fb high time once the divider has restarted
    falls = measure.edges(t, plot["v(xpll.fb)"], vdd / 2, rising=False)
    rises = fb[fb > acquisition[0]]
    highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    figures["fb_high_ns"] = float(np.min(highs)) * 1e9 if highs else float("nan")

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
