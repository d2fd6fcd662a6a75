import argparse
import concurrent.futures
import dataclasses
import json
import math
import sys
from datetime import date
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from brefab import bench, harness, jitter, jitter_bench, model, model_bench, raw
from brefab import measure as waves
from brefab import params as blocks
from brefab.loop import SimulationFailed

DIVIDE = jitter.DIVIDE
CYCLES = 1200
SPARE_CYCLES = 12
SETTLE = jitter.KICK_START
STEPS_PER_CYCLE = jitter.STEPS_PER_CYCLE
LAGS = (1, 2, 5, 10, 20, 50, 100, 200)
HEADLINE = 100
DEGREE = 2
SEED = 1
DRAWS = 200
RUNS_AT_ONCE = 2

# injected spectra: white plus first-order sequences, corners a few a decade
LOWEST = 1e3
HIGHEST = 1e8
CORNERS_PER_DECADE = 3
FIT_POINTS = 121
MATCH_BAND = (LOWEST, model.JITTER_BAND[1])

# (name, block, node): one equivalent source per group, at the node where the estimate takes its noise
SOURCES = (
    ("bias", "xbias", "ictl"),
    ("idac", "xidac", "ictl"),
    ("vtoi", "xvtoi", "ictl"),
    ("mirror_ictl", "xring", "ictl"),
    ("mirror_nbias", "xring", "mirror"),
)
NODES = {"ictl": "ictl 0", "mirror": f"0 xring.{jitter.MIRROR_NODE}"}


class CheckError(SimulationFailed):
    """An input or a run that the check can't use."""


# accumulated jitter

def _edges(edges, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8:
        raise CheckError(f"{name}: {edges.size} values, at least 8 needed")
    if not np.all(np.isfinite(edges)):
        raise CheckError(f"{name} hold nan or inf")
    if np.any(np.diff(edges) <= 0):
        raise CheckError(f"{name} do not rise")
    return edges


def _lags(lags, count):
    lags = np.asarray(lags)
    if lags.ndim != 1 or lags.size == 0 or lags.dtype.kind not in "iu":
        raise CheckError(f"lags {lags!r}")
    if lags.min() < 1 or lags.max() > (count - 1) // 2:
        raise CheckError(f"lags from {lags.min()} to {lags.max()} in {count} edges")
    return lags


def residual_operator(count, degree=DEGREE):
    """Matrix that takes a polynomial of degree in the edge index out of count values (least squares)."""
    index = np.linspace(-1, 1, count)
    basis = np.vander(index, degree + 1)
    orthonormal, _ = np.linalg.qr(basis)
    return np.eye(count) - orthonormal @ orthonormal.T


def accumulated_jitter(errors, lags, degree=DEGREE):
    """Rms growth (s) of the time error over each lag (in cycles): the error of each edge less a polynomial
    of degree fitted over all edges, then the rms of its change over lag edges."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 8 or not np.all(np.isfinite(errors)):
        raise CheckError(f"time errors of shape {errors.shape}, finite, at least 8 needed")
    lags = _lags(lags, errors.size)
    index = np.linspace(-1, 1, errors.size)
    residual = errors - np.polyval(np.polyfit(index, errors, degree), index)
    return np.array([math.sqrt(np.mean((residual[lag:] - residual[:-lag]) ** 2)) for lag in lags])


def edge_errors(edges):
    """Time error of each edge against the mean period: the input of accumulated_jitter from edge times."""
    edges = _edges(edges)
    index = np.arange(edges.size)
    return edges - np.polyval(np.polyfit(index, edges, 1), index)


def expected_accumulation(structure, lags, degree=DEGREE):
    """What accumulated_jitter gives on average for a time error with stationary increments whose
    structure function E[(y[k+m] - y[k])^2] is structure[m] (s^2, m = 0 to count - 1)."""
    structure = np.asarray(structure, dtype=float)
    if structure.ndim != 1 or structure.size < 8 or not np.all(np.isfinite(structure)) or structure[0] != 0:
        raise CheckError("structure function must be finite, at least 8 long, and 0 at lag 0")
    count = structure.size
    lags = _lags(lags, count)
    index = np.arange(count)
    toeplitz = structure[np.abs(index[:, None] - index[None, :])]
    residual = residual_operator(count, degree)
    # rows of the residual sum to zero, so the covariance of any two is -1/2 of the structure between them
    covariance = -0.5 * residual @ toeplitz @ residual
    diagonal = np.diag(covariance)
    values = []
    for lag in lags:
        shifted = np.diagonal(covariance, offset=lag)
        values.append(np.mean(diagonal[lag:] + diagonal[:-lag] - 2 * shifted))
    return np.sqrt(np.maximum(values, 0.0))


def growth_fit(lags, accumulated):
    """(white, flicker) of accumulated^2 = white^2 N + flicker^2 N^2 over the lags N, least squares in
    relative terms, both at least 0."""
    lags = np.asarray(lags, dtype=float)
    accumulated = np.asarray(accumulated, dtype=float)
    if lags.shape != accumulated.shape or lags.size < 2 or not np.all(np.isfinite(accumulated)):
        raise CheckError("lags and accumulated jitter differ in shape or hold nan")
    if np.any(accumulated <= 0) or np.any(lags <= 0):
        raise CheckError("accumulated jitter and lags must be above zero")
    squared = accumulated ** 2
    terms = np.column_stack((lags, lags ** 2)) / squared[:, None]
    found, _ = optimize.nnls(terms, np.ones(lags.size))
    return math.sqrt(found[0]), math.sqrt(found[1])


# injected sources

@dataclasses.dataclass(frozen=True)
class Spectrum:
    """Single-sided noise current (A^2/Hz): white plus first-order sequences of the given corners and
    variances, drawn every step seconds and joined linearly."""

    white: float
    corners: np.ndarray
    variances: np.ndarray
    step: float

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        tau = 1 / (2 * np.pi * self.corners)
        shapes = 4 * tau[None, :] / (1 + (frequency[:, None] / self.corners[None, :]) ** 2)
        return self.white + shapes @ self.variances

    def covariance(self, lags):
        """Covariance of the drawn samples at lags of whole steps."""
        lags = np.abs(np.asarray(lags))
        poles = np.exp(-2 * np.pi * self.corners * self.step)
        values = (self.variances[None, :] * poles[None, :] ** lags[:, None]).sum(axis=1)
        return values + np.where(lags == 0, self.white / (2 * self.step), 0.0)

    def draw(self, count, random):
        samples = math.sqrt(self.white / (2 * self.step)) * random.standard_normal(count)
        for corner, variance in zip(self.corners, self.variances):
            if variance <= 0:
                continue
            pole = math.exp(-2 * np.pi * corner * self.step)
            kicks = random.standard_normal(count) * math.sqrt(variance * (1 - pole ** 2))
            # the first sample from the stationary distribution
            kicks[0] = random.standard_normal() * math.sqrt(variance)
            samples += signal.lfilter([1.0], [1.0, -pole], kicks)
        return samples

    def charge_structure(self, count):
        """E[(Q(t + m step) - Q(t))^2] (C^2) for m = 0 to count - 1, Q the integral of the samples
        joined linearly, t on the sample grid."""
        covariance = self.covariance(np.arange(count))
        lags = np.arange(count)
        first = np.concatenate(([0.0], np.cumsum(covariance[1:])))
        second = np.concatenate(([0.0], np.cumsum(lags[1:] * covariance[1:])))
        values = np.zeros(count)
        for m in range(1, count):
            inner = m * first[m - 1] - second[m - 1]
            values[m] = covariance[0] * (m - 0.5) + 2 * inner + 0.5 * covariance[m]
        return self.step ** 2 * values


def fit_spectrum(frequency, density, step, lowest=LOWEST, highest=HIGHEST, per_decade=CORNERS_PER_DECADE):
    """Spectrum drawn every step seconds that matches density (A^2/Hz at frequency) from lowest to a
    quarter of the sampling rate, least squares in relative terms."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise CheckError(f"spectrum of shapes {frequency.shape} and {density.shape}")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise CheckError("spectrum must be finite, above zero, at rising frequencies")
    top = 0.25 / step
    if frequency[0] > lowest or frequency[-1] < top:
        raise CheckError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {lowest:g} "
                         f"to {top:g} Hz")
    decades = math.log10(highest / lowest)
    corners = np.geomspace(lowest, highest, round(decades * per_decade) + 1)
    points = np.geomspace(lowest, top, FIT_POINTS)
    target = jitter.log_interpolate(frequency, density, points)
    unit = Spectrum(0.0, corners, np.ones(corners.size), step)
    tau = 1 / (2 * np.pi * corners)
    shapes = 4 * tau[None, :] / (1 + (points[:, None] / corners[None, :]) ** 2)
    terms = np.column_stack((np.ones(points.size), shapes)) / target[:, None]
    found, _ = optimize.nnls(terms, np.ones(points.size))
    return dataclasses.replace(unit, white=float(found[0]), variances=found[1:])


def match_db(spectrum, frequency, density, band=MATCH_BAND):
    """Largest difference (dB) of the fitted spectrum from density over band."""
    points = np.geomspace(*band, 61)
    target = jitter.log_interpolate(frequency, density, points)
    return float(np.max(np.abs(10 * np.log10(spectrum.density(points) / target))))


def group_spectra(plots):
    """{(block, node): A^2/Hz} of the ring's current sources from the estimate's .noise plots of ictl and
    the mirror node (jitter.source_deck); the pump's devices stay out, as the estimate takes them apart."""
    found = {}
    frequency = None
    for node, plot in plots.items():
        spectra = jitter.device_spectra(plot)
        frequency = np.real(np.asarray(plot["frequency"]))
        for device, (total, _) in spectra.items():
            path = jitter.device_path(device)
            if path.startswith(jitter.PUMP_DEVICES):
                continue
            key = (path.split(".")[0], node)
            found[key] = found.get(key, 0.0) + total
    return frequency, found


def pwl_lines(name, nodes, samples, step, per_line=8):
    points = [f"{index * step:.6g} {value:.6g}" for index, value in enumerate(samples)]
    lines = [f"{name} {nodes} pwl("]
    for start in range(0, len(points), per_line):
        lines.append("+ " + " ".join(points[start:start + per_line]))
    lines.append("+ )")
    return lines


# runs

def free_running_deck(ctx, band, code, period, stop, elements, name):
    run = jitter._settings(band, code) + [jitter._tran(period, stop, STEPS_PER_CYCLE), f"write {name}.raw v(osc)",
                                         "destroy all"]
    return jitter._oscillator(ctx, f"free-running ring, {name}", elements, [run])


def side_by_side(ctx, decks):
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = [pool.submit(blocks.run, ctx, name, text) for name, text in decks]
        for future in futures:
            future.result()


def read(ctx, name):
    try:
        return raw.read_last(ctx.folder / f"{name}.raw")
    except raw.RawFileError as error:
        raise CheckError(f"{name}: {error}") from error


def ring_edges(ctx, name):
    plot = read(ctx, name)
    try:
        return waves.edges(np.real(plot["time"]), np.real(plot["v(osc)"]), ctx.vdd / 2, hysteresis=0.1 * ctx.vdd)
    except (KeyError, waves.MeasureError) as error:
        raise CheckError(f"{name}: {error}") from error


def paired_errors(free, noisy, start, period, cycles=CYCLES):
    """Time error of cycles + 1 noisy edges against the noise-free run's, from the first noise-free edge
    after start."""
    free = _edges(free, "noise-free edges")
    noisy = _edges(noisy, "noisy edges")
    first = int(np.searchsorted(free, start))
    match = int(np.argmin(np.abs(noisy - free[min(first, free.size - 1)])))
    if abs(noisy[match] - free[min(first, free.size - 1)]) > period / 2:
        raise CheckError("the noisy run has no edge within half a period of the noise-free run's")
    count = min(free.size - first, noisy.size - match)
    if count < cycles + 1:
        raise CheckError(f"{count - 1} cycles after {start:g} s, {cycles} needed")
    return noisy[match:match + cycles + 1] - free[first:first + cycles + 1], free[first:first + cycles + 1]


def charge_at(samples, step, times):
    """Integral (C) of samples joined linearly from time 0 to each of times."""
    charge = np.concatenate(([0.0], np.cumsum((samples[1:] + samples[:-1]) / 2) * step))
    return np.interp(times, step * np.arange(samples.size), charge)


def measured_params(ctx, path):
    if path:
        values = json.loads(Path(path).read_text())
        return model.Parameters.from_dict({key: value for key, value in values.items()
                                           if not key.startswith("report_")})
    return model_bench.measured(ctx, divides=(DIVIDE,), margin=0)


def run(ctx, params_path=None):
    """(figures, table, notes): the free-running ring with seeded noise currents against the estimate's
    formula for the same currents."""
    notes = []
    cpu = {}
    mark = model_bench.cpu_seconds()

    def part(name):
        nonlocal mark
        now = model_bench.cpu_seconds()
        cpu[f"{name}_cpu_s"] = now - mark
        mark = now

    params = measured_params(ctx, params_path)
    band = model.choose_band(params, DIVIDE)
    try:
        code = round(model.lock_code(params, band, DIVIDE))
    except ValueError as error:
        raise CheckError(f"no lock code at N = {DIVIDE}: {error}") from error
    trim = jitter_bench.chip_trims(ctx, params)[band]
    part("params")

    # the estimate's gain and source decks
    work = blocks.lean(bench.subfolder(ctx, "check"))
    guess = 1 / float(params.curves[band](code))
    gain_text, spans = jitter.gain_deck(work, band, code, guess)
    side_by_side(work, [("ring_gain", gain_text),
                        ("source_noise", jitter.source_deck(work, band, code, trim, work.vdd, params.vref))])
    base, control_step, middle, mirror_step, last = blocks.segment_frequencies(
        spans, blocks.ring_edges(work, "ring_gain"), count=jitter.COUNT_PERIODS, settle=2)
    gains = {"ictl": (control_step - (base + middle) / 2) / jitter.STEP_CURRENT,
             "mirror": (mirror_step - (middle + last) / 2) / jitter.STEP_CURRENT}
    frequency, groups = group_spectra({node: read(work, f"source_{node}") for node in ("ictl", "mirror")})
    part("estimate_decks")

    # seeded sources, one sample a period
    period = 1 / base
    stop = SETTLE + (CYCLES + SPARE_CYCLES) * period
    count = math.ceil(stop / period) + 2
    injected, elements = {}, []
    for index, (name, block, node) in enumerate(SOURCES):
        if (block, node) not in groups:
            raise CheckError(f"no noise of {block} at {node}")
        spectrum = fit_spectrum(frequency, groups[(block, node)], period)
        samples = spectrum.draw(count, np.random.default_rng([SEED, index]))
        injected[name] = (spectrum, node, samples, match_db(spectrum, frequency, groups[(block, node)]))
        elements += pwl_lines(f"inoise_{name}", NODES[node], samples, period)
    kept = {(block, node) for _, block, node in SOURCES}
    left = sorted(key for key in groups if key not in kept)
    if left:
        at = np.argmin(np.abs(frequency - 1e5))
        share = (sum(gains[node] ** 2 * groups[(block, node)][at] for block, node in left)
                 / sum(gains[node] ** 2 * groups[(block, node)][at] for block, node in kept))
        notes.append("left out: " + ", ".join(f"{block} at {node}" for block, node in left)
                     + f", together {share:.2g} of the kept sources' frequency noise at 100 kHz")
    side_by_side(work, [("noisy", free_running_deck(work, band, code, period, stop, elements, "noisy")),
                        ("noise_free", free_running_deck(work, band, code, period, stop, [], "noise_free"))])
    errors, times = paired_errors(ring_edges(work, "noise_free"), ring_edges(work, "noisy"), SETTLE, period,
                                  CYCLES)
    simulated = accumulated_jitter(errors, LAGS)
    part("transients")

    # the estimate's formula: frequency noise (df/dI)^2 S_I, here as the structure of the time error
    carrier = 1 / np.mean(np.diff(times))
    structure = sum((gains[node] / carrier) ** 2 * spectrum.charge_structure(CYCLES + 1)
                    for spectrum, node, _, _ in injected.values())
    predicted = expected_accumulation(structure, LAGS)
    same_draw = -sum(gains[node] / carrier * charge_at(samples, period, times)
                     for _, node, samples, _ in injected.values())
    linear = accumulated_jitter(same_draw, LAGS)
    spread = []
    grid = SETTLE + period * np.arange(CYCLES + 1)
    for draw in range(DRAWS):
        random = np.random.default_rng([SEED, 1000 + draw])
        walk = -sum(gains[node] / carrier * charge_at(spectrum.draw(count, random), period, grid)
                    for spectrum, node, _, _ in injected.values())
        spread.append(accumulated_jitter(walk, LAGS))
    low, high = np.percentile(np.array(spread), [10, 90], axis=0)
    part("prediction")

    ratio = simulated / predicted
    figures = {
        "band": band, "code": code, "pump_trim": trim,
        "ring_mhz": carrier / 1e6,
        "ring_df_di_mhz_per_ua": gains["ictl"] / 1e12,
        "ring_df_di_mirror_mhz_per_ua": gains["mirror"] / 1e12,
        "cycles": CYCLES,
        **{f"injected_{name}_na_rms": 1e9 * math.sqrt(spectrum.covariance([0])[0])
           for name, (spectrum, _, _, _) in injected.items()},
        **{f"injected_{name}_match_db": match for name, (_, _, _, match) in injected.items()},
        f"predicted_{HEADLINE}_ps": 1e12 * float(predicted[list(LAGS).index(HEADLINE)]),
        f"simulated_{HEADLINE}_ps": 1e12 * float(simulated[list(LAGS).index(HEADLINE)]),
        f"ratio_{HEADLINE}": float(ratio[list(LAGS).index(HEADLINE)]),
        "ratio_geomean": float(np.exp(np.mean(np.log(ratio)))),
        "ratio_same_draw_geomean": float(np.exp(np.mean(np.log(simulated / linear)))),
    }
    white, flicker = growth_fit(LAGS, simulated)
    figures["simulated_white_ps_per_root_cycle"] = white * 1e12
    figures["simulated_flicker_ps_per_cycle"] = flicker * 1e12
    white, flicker = growth_fit(LAGS, predicted)
    figures["predicted_white_ps_per_root_cycle"] = white * 1e12
    figures["predicted_flicker_ps_per_cycle"] = flicker * 1e12
    figures.update(cpu)
    figures["ngspice_cpu_s"] = sum(work.cpu.values())
    table = [(lag, simulated[i], predicted[i], low[i], high[i], linear[i]) for i, lag in enumerate(LAGS)]
    notes.append(f"accumulated jitter: time error of {CYCLES + 1} rising edges of osc against the noise-free run's, "
                 f"less a polynomial of degree {DEGREE}, rms of its change over N cycles")
    return figures, table, notes, injected


def lines(figures, table, notes, injected):
    out = [f"note: {note}" for note in notes]
    out += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()]
    out.append("# N cycles, simulated ps, predicted ps, predicted 10% and 90% of one run over "
               f"{DRAWS} draws ps, the same draw through df/dI ps, simulated / predicted")
    for lag, simulated, predicted, low, high, linear in table:
        out.append(f"{lag:4d} {simulated * 1e12:10.3f} {predicted * 1e12:10.3f} {low * 1e12:10.3f} "
                   f"{high * 1e12:10.3f} {linear * 1e12:10.3f} {simulated / predicted:8.3f}")
    out.append("# injected sources: name, node, white A^2/Hz, then corner Hz : variance A^2 of each sequence")
    for name, (spectrum, node, _, _) in injected.items():
        parts = " ".join(f"{corner:.3g}:{variance:.3g}" for corner, variance in
                         zip(spectrum.corners, spectrum.variances) if variance > 0)
        out.append(f"{name} {node} {spectrum.white:.3g} {parts}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="accumulated jitter of the free-running ring with seeded noise "
                                                 "currents, against the jitter estimate's formula")
    parser.add_argument("--params", help="parameters as params.py --json writes them, in place of measuring")
    parser.add_argument("--record", help="folder that takes figures.txt")
    args = bench.add_run_options(parser).parse_args(argv)
    ctx = bench.context("jitter-check", args.corner, False, args.out, args.extracted)
    try:
        figures, table, notes, injected = run(ctx, args.params)
    except (harness.HarnessError, ValueError, SimulationFailed, model.Unmeasured) as error:
        print(f"jitter check failed: {error}", file=sys.stderr)
        return 1
    ring = "extracted ring" if args.extracted else "schematic ring"
    text = [f"# {ring}, bias, vtoi and idac schematic, seeded noise currents, {ctx.corner}, {date.today()}",
            *lines(figures, table, notes, injected), f"cpu_s = {model_bench.cpu_seconds():.1f}"]
    print("\n".join(text))
    if args.record:
        Path(args.record).mkdir(parents=True, exist_ok=True)
        (Path(args.record) / "figures.txt").write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
