"""Jitter bench: parameters from the block benches at one corner, the gain trim the RTL chooses, the jitter
estimate in hold with that trim, then the model's hold cases around the RTL injecting the estimate."""

import argparse
import math
import sys
from datetime import date

from brefab import bench, harness, jitter, logic_cases, loop, model, model_bench
from brefab.logic_cases import HOLD

HOLD_SEEDS = range(1, 21)
HOLD_CYCLES = 10000
DIVIDE = jitter.DIVIDE
TRIM_SOURCE = "the RTL's gain trim table, read out of reset under cocotb"
# codes between the sequencer's hop thresholds, where hold can land
HOLD_CODES = range(16, 240)
MARGIN_SIGMA = 5


# scripts run in the simulator

async def hold_run(bench, band, code, divide=DIVIDE, cycles=HOLD_CYCLES):
    """Hold from a preset at the exact lock code: changes of the applied code over cycles."""
    bench.preset(band, code, divide, hold=True)
    if await bench.until(lambda b: b.out["mode"] == HOLD, 4000) is None:
        return {"missed": "hold never entered"}
    changes, left, _ = await logic_cases.watch_hold(bench, cycles)
    return {"changes": changes, "cycles_out_of_hold": left}


# cases and figures

def chip_trims(ctx, params, sources=None):
    """The gain trim of every band as the RTL comes out of reset; raises HarnessError when it can't be read."""
    listed = [({"name": "trim_table", "script": "brefab.model_bench:trim_table"}, 100)]
    outcomes = model_bench.simulate(params.to_dict(), listed, ctx.folder / "trim", sources)
    try:
        trims = model_bench.result_of(outcomes, "trim_table")["trims"]
    except (model_bench.BenchFailed, model_bench.Missed) as error:
        raise harness.HarnessError(f"no trim table: {error}") from error
    if not isinstance(trims, list) or len(trims) != model.BANDS:
        raise harness.HarnessError(f"trim table of {trims!r}")
    return trims


def hold_noise(jitter_figures):
    """Jitter that the hold cases inject (s rms): each source's estimate, or its budget where that is larger."""
    noise = {}
    for source, budget in model.BUDGET.items():
        estimate = jitter_figures.get(f"jitter_{source}_ps")
        if estimate is None or not math.isfinite(estimate):
            raise ValueError(f"the jitter estimate gave no figure for {source}")
        noise[source] = max(budget, estimate * 1e-12)
    return noise


def hold_shapes(estimate, fref):
    """Stage shares of each accumulating source from its estimate's free-running spectrum, kept where the source
    takes its budget."""
    return {source: model.noise_shape(estimate.offsets, estimate.spectra[jitter.FREE_RUNNING[source]], fref)
            for source in model.ACCUMULATING}


def hold_cases(params, noise, shapes, trim):
    """Hold from the exact lock code at N = 16, one case a seed, with the given jitter of each source, the
    accumulating ones with their shapes, set through the loop at the gain trim."""
    held, band, code = model.locked_parameters(params.with_window(), DIVIDE, fraction=0.5)
    held = held.to_dict()
    loop = {**noise, "shapes": {source: list(shares) for source, shares in shapes.items()}, "noise_trim": trim}
    return [({"name": f"hold_seed_{seed}", "script": "brefab.jitter_bench:hold_run", "params": held,
              "loop": {"seed": seed, **loop}, "args": {"band": band, "code": code + 0.5}}, 10500)
            for seed in HOLD_SEEDS]


def hold_margin(params, trims, sigma):
    """(figures, note): the window samplers' tau_w,min, less the phase that one DAC LSB holds at the largest LSB
    where hold can land and the window skew, in sigma of the jitter in hold (s rms) at N = 16."""
    band = model.choose_band(params, DIVIDE)
    lsbs = {code: params.lsb(band, code) for code in HOLD_CODES}
    code = max(lsbs, key=lsbs.get)
    loop = model.linear_loop(params, DIVIDE, trims, "hold")
    residual = lsbs[code] / (params.fref * loop.gain)
    skew = abs(params.tau_late_s - params.tau_early_s)
    margin = model.TAU_W_MIN - residual - skew
    note = (f"hold margin: tau_w,min {model.TAU_W_MIN * 1e12:.1f} ps (the hold cases' windows) less "
            f"{residual * 1e12:.1f} ps that one LSB holds ({100 * lsbs[code]:.4f}% at code {code} of band {band}, "
            f"the largest from code {HOLD_CODES.start} to {HOLD_CODES.stop - 1}, at Icp R k_p {loop.gain:.3f}) "
            f"and {skew * 1e12:.1f} ps of window skew (tau_early {params.tau_early_s * 1e12:.1f}, tau_late "
            f"{params.tau_late_s * 1e12:.1f} ps) leaves {margin * 1e12:.1f} ps, {margin / sigma:.2f} sigma of the "
            f"{sigma * 1e12:.1f} ps estimate in hold; at least {MARGIN_SIGMA} sigma is asked")
    return {"hold_margin_ps": margin * 1e12, "hold_margin_sigma": margin / sigma}, note


def hold_figures(outcomes, notes):
    """Code changes in hold, the worst of the seeds that reached hold; raises BenchFailed for a case that
    did not run."""
    changes = {}
    missed = {}
    for seed in HOLD_SEEDS:
        try:
            changes[seed] = model_bench.result_of(outcomes, f"hold_seed_{seed}")["changes"]
        except model_bench.Missed as error:
            missed.setdefault(str(error).split(": ", 1)[-1], []).append(seed)
    for reason, seeds in missed.items():
        notes.append(f"hold not measured in {len(seeds)} of {len(HOLD_SEEDS)} seeds "
                     f"({', '.join(map(str, seeds))}): {reason}")
    if not changes:
        return {}
    worst = max(changes, key=lambda seed: (changes[seed], -seed))
    return {"hold_code_changes": changes[worst], "hold_seed_worst": worst}


def run(ctx, sources=None):
    """(estimate, notes, failures) at ctx's corner; the estimate's figures take the hold figures and the CPU
    seconds of each part."""
    spent = {}
    mark = model_bench.cpu_seconds()

    def part(name):
        nonlocal mark
        now = model_bench.cpu_seconds()
        spent[f"{name}_cpu_s"] = now - mark
        mark = now

    params = model_bench.measured(ctx, divides=(DIVIDE,), margin=0)
    part("params")
    trims = chip_trims(ctx, params, sources)
    part("trim")
    estimate = jitter.run(ctx, params, trims, TRIM_SOURCE)
    part("estimate")
    figures = estimate.figures
    notes = estimate.notes
    noise = hold_noise(figures)
    shapes = hold_shapes(estimate, params.fref)
    trim = figures["pump_trim"]
    outcomes = model_bench.simulate(params.to_dict(), hold_cases(params, noise, shapes, trim), ctx.folder / "hold",
                                    sources)
    part("hold")
    failures = []
    try:
        figures.update(hold_figures(outcomes, notes))
    except model_bench.BenchFailed as error:
        failures.append(str(error))
    notes.append("hold injects " + ", ".join(f"{source} {value * 1e12:.1f} ps" for source, value in noise.items())
                 + ", the larger of the estimate and the budget of each source")
    errors = {source: model.shape_error(shapes[source], estimate.offsets,
                                        estimate.spectra[jitter.FREE_RUNNING[source]], params.fref)
              for source in model.ACCUMULATING}
    notes.append(f"{' and '.join(model.ACCUMULATING)} accumulate as frequency noise with the spectra of their "
                 f"estimates, {len(model.NOISE_CORNERS)} autoregressive stages within "
                 f"{' and '.join(f'{error:.2f}' for error in errors.values())} dB, set through the loop at pump trim "
                 f"{trim}; the others are white phase at the detector")
    margin, note = hold_margin(params, trims, figures["jitter_hold_ps"] * 1e-12)
    figures.update(margin)
    notes.append(note)
    figures.update(spent)
    return estimate, notes, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    args = bench.add_run_options(parser).parse_args(argv)
    ctx = bench.context("jitter", args.corner, False, args.out, args.extracted)
    try:
        estimate, notes, failures = run(ctx)
    except (harness.HarnessError, ValueError, loop.SimulationFailed, model.Unmeasured) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {model_bench.cpu_seconds():.1f}")
        return 1
    figures = estimate.figures
    if args.plot:
        ring = "extracted ring" if args.extracted else "schematic ring"
        jitter.plot_phase_noise(estimate, args.plot, f"phase noise at 800 MHz in hold, an estimate "
                                                     f"({ctx.corner}, {ring}, {date.today()})")
    return model_bench.report(figures, notes, failures, "jitter bench")


if __name__ == "__main__":
    sys.exit(main())
