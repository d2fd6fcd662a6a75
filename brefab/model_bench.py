"""Model bench: parameters from the block benches at one corner, then the loop model around the RTL: loop gain,
relock with its peak, and the supply ramps."""

import argparse
import math
import os
import resource
import sys

from brefab import bench, harness, logic_cases, logic_loop, loop, model
from brefab import params as blocks
from brefab.harness import BAND, CODE, CTRL, ENABLE, HOLD_ENABLE
from brefab.logic_cases import HOLD, TRACK

SUPPLY_SHARE = 0.05
RAMP_V = 0.09
RAMP_CYCLES = 500
AFTER_RAMP = 1500
GUARD_CODES = (33, 223)
DIVIDE_LOW = 8
DIVIDE_HIGH = 16


# scripts run in the simulator

async def trim_table(bench):
    """The gain trim entry of every band, as the RTL comes out of reset."""
    trims = []
    for band in range(model.BANDS):
        bench.write(BAND, band)
        await bench.cycles(2)
        if bench.out["band"] != band:
            raise harness.HarnessError(f"band {band} written, {bench.out['band']} applied")
        trims.append(bench.out["trim"])
    return {"trims": trims}


async def calibration_refused(bench, divide):
    """None once calibration reached ready at N = divide, else what it did instead."""
    took = await logic_cases.calibrate(bench, divide)
    if took is None:
        return f"calibration reached neither ready nor failure (mode {bench.out['mode']})"
    if bench.out["cal_fail"]:
        return "calibration failed (cal_fail)"
    return None


async def relock_pair(bench, calibrate_v, relock_v, drift_cycles=2000):
    """TABLE filled at one supply, then relock up and down at the other."""
    bench.loop.set_supply(calibrate_v)
    refused = await calibration_refused(bench, DIVIDE_LOW)
    if refused:
        return {"missed": refused, "calibration_failed": True}
    if await bench.until(lambda b: b.out["mode"] == HOLD, 4000) is None:
        return {"missed": "no hold after calibration"}
    for count in range(drift_cycles):
        bench.loop.set_supply(calibrate_v + (relock_v - calibrate_v) * (count + 1) / drift_cycles)
        await bench.step()

    # a loop that has not followed the supply relocks from wherever it is, and its time shows it
    held = await bench.until(lambda b: b.out["mode"] == HOLD, 4000) is not None
    up = await logic_cases.relock(bench, DIVIDE_HIGH)
    down = await logic_cases.relock(bench, DIVIDE_LOW)
    return {"up": up, "down": down, "held_before": held}


async def ramp(bench, volts, guard=None, divide=DIVIDE_HIGH, drift_per_cycle=50e-6, drift_cycles=8000):
    """A supply ramp of volts over 10 us from hold, with the hold code mid-range or drifted near a guard."""
    offset = 0.0
    if guard is None:
        if await logic_cases.settle(bench, divide) is None:
            return {"missed": "hold never entered"}
    else:
        refused = await calibration_refused(bench, divide)
        if refused:
            return {"missed": refused, "calibration_failed": True}
        if await bench.until(lambda b: b.out["mode"] == HOLD, 4000) is None:
            return {"missed": "no hold after calibration"}

        # start from the locked band whose code is nearer the guard
        near, other = (await logic_cases.read_table(bench))[divide]
        if other["valid"] and abs(other["code"] - guard) < abs(near["code"] - guard):
            bench.write(CTRL, ENABLE)
            bench.write(BAND, other["band"])
            bench.write(CODE, other["code"] << 8)
            bench.write(CTRL, ENABLE | HOLD_ENABLE)
            await bench.flush()
            if await bench.until(lambda b: b.out["mode"] == HOLD, 4000) is None:
                return {"missed": "no hold in the other band"}

        # a slow drift of the supply carries the code to the guard, and the loop holds there
        falling = bench.out["code"] > guard
        step = drift_per_cycle if falling == (bench.params.supply_per_v > 0) else -drift_per_cycle
        for _ in range(drift_cycles):
            offset += step
            bench.loop.set_supply(offset)
            await bench.step()
            if (bench.out["code"] <= guard) if falling else (bench.out["code"] >= guard):
                break
        else:
            return {"missed": f"code {bench.out['code']} still short of {guard} after {offset * 1e3:.0f} mV"}
        if await bench.until(lambda b: b.out["mode"] == HOLD, 4000) is None:
            return {"missed": "no hold near the guard"}

    # only a loss of lock in the ramp counts
    await logic_cases.clear_loss(bench)
    start_code = bench.out["code"]
    start_band = bench.out["band"]
    reengaged = False
    lost = False
    worst = 0.0
    for count in range(RAMP_CYCLES + AFTER_RAMP):
        bench.loop.set_supply(offset + volts * min(1.0, (count + 1) / RAMP_CYCLES))
        await bench.step()
        reengaged = reengaged or bench.out["mode"] == TRACK
        lost = lost or bool(bench.out["loss_of_lock"])
        error = bench.cycle.phase_error_s
        worst = max(worst, abs(error) if math.isfinite(error) else math.inf)
    return {"reengaged": reengaged, "loss_of_lock": lost, "phase_error_s": worst, "code": start_code,
            "band": start_band, "end_band": bench.out["band"], "end_mode": bench.out["mode"],
            "offset_v": offset}


# cases and figures

def cases(params, corner_vdd):
    """The simulations' cases with their expected cycles."""
    values = params.to_dict()
    supply = SUPPLY_SHARE * corner_vdd
    script = "brefab.model_bench"
    listed = [
        ({"name": "trim_table", "script": f"{script}:trim_table"}, 100),
        ({"name": "relock_from_low", "script": f"{script}:relock_pair",
          "args": {"calibrate_v": -supply, "relock_v": supply}}, 24000),
        ({"name": "relock_from_high", "script": f"{script}:relock_pair",
          "args": {"calibrate_v": supply, "relock_v": -supply}}, 24000),
        ({"name": "ramp_up", "script": f"{script}:ramp", "args": {"volts": RAMP_V}}, 2500),
        ({"name": "ramp_down", "script": f"{script}:ramp", "args": {"volts": -RAMP_V}}, 2500),
    ]
    for guard in GUARD_CODES:
        # supply up speeds the ring, which walks the code down
        toward = -1 if guard < 128 else 1
        volts = -toward * RAMP_V if params.supply_per_v > 0 else toward * RAMP_V
        listed.append(({"name": f"ramp_guard_{guard}", "script": f"{script}:ramp",
                        "args": {"volts": volts, "guard": guard}}, 24000))
    return values, listed


def simulate(values, listed, folder, sources=None):
    build_folder = harness.build(folder / "sim", sources)

    # under signoff every corner runs beside the others on a core of its own
    count = 1 if "SIGNOFF_DIR" in os.environ else logic_loop.SIMULATIONS
    return harness.simulate_groups(logic_loop.share(listed, count), folder, values, build_folder)


class BenchFailed(RuntimeError):
    """A case that did not run: the simulation or the harness broke."""


class Missed(RuntimeError):
    """A case that ran and could not give its figure: a result of the design."""


def result_of(outcomes, name):
    result, reason = outcomes[name]
    if result is None:
        raise BenchFailed(reason)
    if "missed" in result:
        raise Missed(f"{name}: {result['missed']}")
    return result


def refusals(params):
    """Why band search must refuse each N that no band reaches within its 4% at code 128."""
    reasons = []
    for divide in logic_cases.DIVIDES:
        errors = logic_cases.search_errors(params, divide)
        band = min(range(model.BANDS), key=lambda entry: abs(errors[entry]))
        if abs(errors[band]) > logic_cases.SEARCH_LIMIT:
            side = "above" if errors[band] > 0 else "below"
            reasons.append(f"calibration of N = {divide} refused at {params.corner} because band {band} at "
                           f"code 128 is {100 * abs(errors[band]):.1f}% {side} "
                           f"{divide * params.fref / 1e6:.0f} MHz")
    return reasons


def loop_figures(params, trims):
    """Bandwidth and phase margin at N = 8 and 16, the worse of hold and tracking, with the chip's trim."""
    figures = {}
    for divide in (DIVIDE_LOW, DIVIDE_HIGH):
        bandwidths = {}
        margins = {}
        for mode in ("hold", "tracking"):
            loop = model.linear_loop(params, divide, trims, mode)
            bandwidths[mode] = loop.bandwidth()
            margins[mode] = loop.phase_margin()
        band = model.choose_band(params, divide)
        figures[f"band_n{divide}"] = band
        figures[f"trim_n{divide}"] = trims[band]
        figures[f"bw_n{divide}_mhz"] = model.worse_bandwidth(bandwidths)[1] / 1e6
        figures[f"pm_n{divide}_deg"] = model.worse_margin(margins)[1]
    return figures


def parameter_figures(params, trims):
    """The measured parameters that the loop figures hang on: the DAC step at N = 16 and, at N = 8 and 16 in the
    band that band search keeps, k_p at the operating point and Icp R k_p at the trim that the logic applies."""
    band = model.choose_band(params, DIVIDE_HIGH)
    code = model.lock_code(params, band, DIVIDE_HIGH)
    figures = {
        "dac_lsb_n16_pct": 100 * params.lsb(band, code),
        "supply_per_v": params.supply_per_v,
        "tau_w_ps": 1e12 * min(params.tau_early_s, params.tau_late_s),
    }
    for divide in (DIVIDE_LOW, DIVIDE_HIGH):
        band = model.choose_band(params, divide)
        trim = model.trim_of(trims, band)
        figures[f"kp_n{divide}_per_v"] = params.kp(band)
        figures[f"icp_r_kp_n{divide}"] = params.icp(trim) * params.r_ohm * params.kp(band)
    return figures


def relock_figures(params, outcomes, notes):
    """Relock times and peak, the worst of the supply orders whose calibration reached ready."""
    ups = []
    downs = []
    peaks = []
    held = []
    window = logic_cases.RELOCK_WINDOW / params.fref
    for name in ("relock_from_low", "relock_from_high"):
        try:
            result = result_of(outcomes, name)
        except Missed as missed:
            notes.append(f"relock not measured in {missed}")
            continue
        for divide, run, times in ((DIVIDE_HIGH, result["up"], ups), (DIVIDE_LOW, result["down"], downs)):
            if run["time_s"] is None:
                notes.append(f"{name}: relock to N = {divide} did not settle within "
                             f"{window * 1e6:.0f} us, which the figure shows")
            times.append(window if run["time_s"] is None else run["time_s"])
            peaks.append(run["peak_pct"])
        held.append(result["held_before"])
    if not held:
        return {}
    return {"relock_up_us": max(ups) * 1e6, "relock_down_us": max(downs) * 1e6, "relock_peak_pct": max(peaks),
            "relock_hold_before": int(all(held))}


def ramp_figures(params, outcomes, notes):
    """Re-engagement without loss of lock in every ramp that ran, and the largest phase error of them."""
    names = ("ramp_up", "ramp_down", *(f"ramp_guard_{guard}" for guard in GUARD_CODES))
    ramps = {}
    for name in names:
        try:
            ramps[name] = result_of(outcomes, name)
        except Missed as missed:
            notes.append(f"ramp not measured in {missed}")
    if not ramps:
        return {}
    runs = ramps.values()
    figures = {
        "ramp_reengaged": int(all(run["reengaged"] and not run["loss_of_lock"] for run in runs)),
        "ramp_loss_of_lock": int(any(run["loss_of_lock"] for run in runs)),
        "ramp_phase_error_ps": max(run["phase_error_s"] for run in runs) * 1e12,
    }
    for name, run in ramps.items():
        if run["loss_of_lock"]:
            notes.append(f"{name}: loss of lock (band {run['band']} code {run['code']}, ended in band "
                         f"{run['end_band']})")
    for name, run in ramps.items():
        if name.startswith("ramp_guard_"):
            figures[f"{name}_code"] = run["code"]
        figures[f"{name}_phase_error_ps"] = run["phase_error_s"] * 1e12
    return figures


def figures_from(params, outcomes):
    """(figures, notes, failures): every figure that could be measured, why each other one could not
    (a result of the design), and every case that did not run (the bench's own failure)."""
    figures = {}
    notes = []
    failures = []
    try:
        trims = result_of(outcomes, "trim_table")["trims"]
    except BenchFailed as error:
        failures.append(str(error))
        trims = None
    except Missed as error:
        notes.append(f"loop figures: {error}")
        trims = None
    if trims is not None:
        try:
            figures.update(parameter_figures(params, trims))
        except ValueError as error:
            notes.append(f"parameter figures: {error}")
        try:
            figures.update(loop_figures(params, trims))
        except ValueError as error:
            notes.append(f"loop figures: {error}")
    for group in (relock_figures, ramp_figures):
        try:
            figures.update(group(params, outcomes, notes))
        except BenchFailed as error:
            failures.append(str(error))

    # a calibration that failed is explained from the band table
    if any(isinstance(result, dict) and result.get("calibration_failed") for result, _ in outcomes.values()):
        notes.extend(refusals(params) or [f"calibration failed at {params.corner} though every N is within "
                                          f"{100 * logic_cases.SEARCH_LIMIT:.1f}% at code 128"])
    return figures, notes, failures


def measured(ctx, divides=logic_cases.DIVIDES, margin=blocks.BAND_MARGIN):
    """The model's parameters from the block benches at ctx's corner, the ring's whole curves in the bands
    that the loop can lock in at the given N (blocks.curve_bands) and code 128 in the others."""
    values = blocks.measure(ctx, divides, margin)
    return model.Parameters.from_dict({key: value for key, value in values.items()
                                       if not key.startswith("report_")})


def run(ctx, sources=None):
    """(figures, notes, failures) at ctx's corner, with the CPU seconds of each part."""
    start = cpu_seconds()
    params = measured(ctx)
    measured_at = cpu_seconds()
    values, listed = cases(params, ctx.vdd)
    outcomes = simulate(values, listed, ctx.folder / "model", sources)
    figures, notes, failures = figures_from(params, outcomes)
    cases_at = cpu_seconds()
    try:
        trims = result_of(outcomes, "trim_table")["trims"]
    except (BenchFailed, Missed):
        trims = None  # figures_from has given the reason, as a failure or a note
    if trims is not None:
        try:
            found, missed = proportional_figures(ctx, params, trims, figures)
            figures.update(found)
            notes.extend(missed)
        except blocks.SimulationFailed as error:
            failures.append(f"proportional correction: {error}")
    figures["params_cpu_s"] = measured_at - start
    figures["cases_cpu_s"] = cases_at - measured_at
    figures["proportional_cpu_s"] = cpu_seconds() - cases_at
    return figures, notes, failures


def proportional_figures(ctx, params, trims, figures):
    """The loop gain measured on the pll's own blocks at N = 8 and 16 (params.proportional), at the band and
    lock code that the model takes and the trim that the logic applies, and the model's Icp R k_p against it:
    (figures, notes for an N whose band can't reach N fref)."""
    points, missed = [], []
    for divide in (DIVIDE_LOW, DIVIDE_HIGH):
        band = model.choose_band(params, divide)
        try:
            code = int(round(model.lock_code(params, band, divide)))
        except ValueError as error:
            missed.append(f"proportional correction at N = {divide} not measured: {error}")
            continue
        points.append((f"n{divide}", band, code, model.trim_of(trims, band), divide * params.fref))
    gains = blocks.proportional(bench.subfolder(ctx, "proportional"), points) if points else []
    found = {}
    for (name, _, _, _, _), gain in zip(points, gains):
        found[f"proportional_gain_{name}"] = gain
        if f"icp_r_kp_{name}" in figures:
            found[f"gain_agreement_{name}_pct"] = 100 * (figures[f"icp_r_kp_{name}"] / gain - 1)
    return found, missed


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    args = bench.add_run_options(parser).parse_args(argv)
    ctx = bench.context("model", args.corner, False, args.out, args.extracted)
    try:
        figures, notes, failures = run(ctx)
    except (harness.HarnessError, ValueError, loop.SimulationFailed, model.Unmeasured) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    return report(figures, notes, failures, "model bench")


def report(figures, notes, failures, label):
    """Print the figures, the CPU time and the notes; the exit status is 1 when a case did not run."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")

    # a figure the design could not give is a result; a case that did not run fails the bench
    for note in notes:
        print(f"note: {note}")
    for failure in failures:
        print(f"{label} failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
