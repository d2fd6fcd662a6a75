"""Random jitter at 800 MHz in hold, an estimate from the ring's impulse sensitivity function and .noise.

python3 -m brefab.jitter --corner CORNER prints the figures with the pump trim that the RTL chooses;
estimate(ctx, params, trims, source) returns them.
ngspice's devices are silent in transient, so no figure here comes from the jitter of a noiseless run:
the transients give sensitivities, .noise gives the sources, and the loop model shapes them.
"""

import argparse
import dataclasses
import math
import re
import resource
from datetime import date
from pathlib import Path

import numpy as np

from brefab import bench, measure as waves, model, raw
from brefab import params as blocks
from brefab.loop import SimulationFailed

DIVIDE = 16
BAND = model.JITTER_BAND
STAGES = 5
STAGE_NODES = tuple(f"s{index}" for index in range(1, STAGES + 1))
KICKED_NODE = "s3"
MIRROR_NODE = "nbias"

# charge kicks, all in one transient
KICKS = 32
# a kick's phase has settled 0.9 periods after it, and its window up to the next kick holds two crossings
KICK_SPACING = 2
KICK_START = 15e-9
KICK_CURRENT = 100e-6
KICK_EDGE = 5e-12
KICK_WIDTH = 15e-12
KICK_SETTLE = 0.9
STEPS_PER_CYCLE = 200

# ring gain against its control currents
SETTLE = 10e-9
STEP_CURRENT = 1e-6
STEP_PERIODS = 20
COUNT_PERIODS = 6
GAIN_STEPS_PER_CYCLE = 100

BIAS_POINTS = 24
NOISE_SWEEP = (1e3, 1e10, 10)
CRYSTAL_DBC = -150.0
OFFSETS = np.geomspace(*BAND, 1201)

GROUPS = tuple(model.BUDGET)
LABELS = {
    "ring_devices": "ring devices",
    "ring_sources": "ring current sources",
    "pump": "pump, resistor and vref",
    "detector": "divider, pfd, samplers (budget)",
    "reference": "reference and refbuf",
}
FREE_RUNNING = {"ring_devices": "ring_free", "ring_sources": "ring_sources_free"}
# the ring's supply-borne sources are those that reach it through its starving current I_ring
SUPPLY_BORNE = ("ring_sources",)
PUMP_DEVICES = ("xcp.", "xcp_on.", "xlpf.", "xbias.xrvt.", "xbias.xrvb.")
SOURCE_BLOCKS = {"xbias": "bias", "xidac": "idac", "xvtoi": "vtoi", "xring": "mirrors"}

NOISE_VECTOR = re.compile(r"^onoise[._]")


class JitterError(SimulationFailed):
    """An input or a run that the estimate can't use."""


# integration

def integrated_jitter(frequency, phase_psd, carrier, band=BAND):
    """Rms jitter (s) of a single-sided phase noise S_phi (rad^2/Hz) over band at carrier (Hz).

    The spectrum is integrated in log frequency, trapezoidal, over the points inside the band,
    which must reach both ends of it.
    """
    frequency = np.asarray(frequency, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_psd.shape or frequency.size < 2:
        raise JitterError(f"spectrum of shapes {frequency.shape} and {phase_psd.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_psd))):
        raise JitterError("spectrum holds nan or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError("spectrum frequencies do not rise from above zero")
    if np.any(phase_psd < 0):
        raise JitterError("negative phase noise")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise JitterError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                          f"{low:g} to {high:g} Hz")
    if not carrier > 0:
        raise JitterError(f"carrier {carrier!r}")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = np.trapezoid(phase_psd[inside] * frequency[inside], np.log(frequency[inside]))
    return math.sqrt(power) / (2 * math.pi * carrier)


def dbc(phase_psd):
    """L(f) in dBc/Hz from a single-sided S_phi (floored at -3000 dBc/Hz)."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float), 1e-300) / 2)


# impulse sensitivity from charge kicks

@dataclasses.dataclass(frozen=True)
class Sensitivity:
    """Phase shift a unit charge into the kicked node gives (rad/C), at each kick's phase (rad).

    Phase 0 is the node's rising crossing; a positive value is an advance.
    """

    phase: np.ndarray
    value: np.ndarray
    period: float
    node_capacitance: float

    def at(self, phases):
        """Values at phases (rad), linear between the kicks around the cycle."""
        order = np.argsort(self.phase)
        phase = self.phase[order]
        value = self.value[order]
        phase = np.concatenate((phase[-1:] - 2 * np.pi, phase, phase[:1] + 2 * np.pi))
        value = np.concatenate((value[-1:], value, value[:1]))
        return np.interp(np.mod(phases, 2 * np.pi), phase, value)

    def rms(self):
        grid = np.linspace(0, 2 * np.pi, 3600, endpoint=False)
        return float(np.sqrt(np.mean(self.at(grid) ** 2)))

    def mean(self):
        grid = np.linspace(0, 2 * np.pi, 3600, endpoint=False)
        return float(np.mean(self.at(grid)))

    def gamma(self, swing):
        """(Gamma rms, Gamma dc) with q_max taken as the node capacitance times swing."""
        charge = self.node_capacitance * swing
        return self.rms() * charge, self.mean() * charge


def _signal(wave, name):
    try:
        return waves.waveform(*wave)
    except (TypeError, ValueError) as error:
        raise JitterError(f"{name} waveform: {error}") from error


def kick_response(free, kicked, kicks, charge, level, settle=KICK_SETTLE, length=KICK_WIDTH + 2 * KICK_EDGE):
    """Sensitivity of a node from a kicked run and a kick-free run of the same oscillator.

    free and kicked are (time, wave) of the kicked node; kicks holds the start time of each kick.
    Each kick's phase shift is the change of the kicked run's crossing offsets from the window before
    it to the window after it, read settle periods after the kick, and its phase is its time from the
    kicked run's last rising crossing before it. The node's capacitance comes from the step that each
    kick leaves on it, length after the kick's start.
    """
    free_time, free_wave = _signal(free, "kick-free")
    kicked_time, kicked_wave = _signal(kicked, "kicked")
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if kicks.ndim != 1 or kicks.size < 8:
        raise JitterError(f"{kicks.size} kicks, at least 8 needed")
    if not charge or not math.isfinite(charge):
        raise JitterError(f"kick charge {charge!r}")

    free_rising = waves.crossings(free_time, free_wave, level, rising=True)
    kicked_rising = waves.crossings(kicked_time, kicked_wave, level, rising=True)
    free_both = waves.crossings(free_time, free_wave, level, rising=None)
    kicked_both = waves.crossings(kicked_time, kicked_wave, level, rising=None)
    if free_rising.size < 4:
        raise JitterError(f"{free_rising.size} rising crossings in the kick-free run")
    count = min(free_both.size, kicked_both.size)
    if abs(free_both.size - kicked_both.size) > 1:
        raise JitterError(f"{free_both.size} crossings kick-free and {kicked_both.size} kicked")
    at = free_both[:count]
    offsets = kicked_both[:count] - at
    periods = np.diff(free_rising)
    period = float(np.median(periods))
    if np.any(np.abs(offsets) > period / 4):
        raise JitterError(f"the kicked run strays {np.max(np.abs(offsets)):.3g} s from the kick-free run")
    if kicks[0] - 2 * period < free_time[0] or kicks[-1] + (settle + 1) * period > min(at[-1], kicked_both[-1]):
        raise JitterError("the runs do not reach two periods either side of the kicks")

    def local_period(time):
        index = min(max(np.searchsorted(free_rising, time) - 1, 0), periods.size - 1)
        return periods[index]

    def offset_between(start, stop):
        inside = (at > start) & (at < stop)
        if np.count_nonzero(inside) < 2:
            raise JitterError(f"fewer than 2 crossings between {start:g} and {stop:g} s")
        return float(np.mean(offsets[inside]))

    before = offset_between(kicks[0] - 2 * period, kicks[0])
    phases, values, capacitances = [], [], []
    for index, kick in enumerate(kicks):
        stop = kicks[index + 1] if index + 1 < kicks.size else at[-1] + period
        after = offset_between(kick + settle * period, stop)
        previous = kicked_rising[kicked_rising <= kick]
        if previous.size == 0:
            raise JitterError(f"no rising crossing before the kick at {kick:g} s")
        cycle = local_period(kick)
        phases.append(2 * np.pi * ((kick - previous[-1]) / cycle % 1.0))
        values.append(-2 * np.pi * (after - before) / cycle / charge)

        # node capacitance from the step the kick leaves on the node
        end = kick + length
        step = np.interp(end, kicked_time, kicked_wave) - np.interp(end - before, free_time, free_wave)
        if step != 0:
            capacitances.append(charge / step)
        before = after
    capacitance = float(np.median(capacitances)) if capacitances else math.nan
    return Sensitivity(np.array(phases), np.array(values), period, capacitance)


# noise spectra of ngspice's .noise

def device_spectra(plot):
    """{device: (total, flicker)} output noise densities (squared units per Hz) of one .noise plot.

    ngspice names each device's contribution onoise.m.PATH or onoise_r.PATH and its generators with a
    suffix (.1overf, .id, _thermal, ...); the devices must add up to onoise_spectrum.
    """
    if "frequency" not in plot or "onoise_spectrum" not in plot:
        raise JitterError(f"plot {plot.name!r} is not a noise spectrum")
    names = [name for name in plot.variables if NOISE_VECTOR.match(name) and name != "onoise_spectrum"]
    present = set(names)
    generators = {}
    for name in names:
        for separator in (".", "_"):
            device, _, generator = name.rpartition(separator)
            if device in present and generator:
                generators[name] = (device, generator)
                break
    spectra = {name: [np.real(np.asarray(plot[name])) ** 2, np.zeros(plot.points)]
               for name in names if name not in generators}
    for part, (device, generator) in generators.items():
        if generator == "1overf" and device in spectra:
            spectra[device][1] = spectra[device][1] + np.real(np.asarray(plot[part])) ** 2
    spectra = {name: tuple(value) for name, value in spectra.items()}
    if not spectra:
        raise JitterError(f"plot {plot.name!r} names no device's noise")

    total = np.real(np.asarray(plot["onoise_spectrum"])) ** 2
    summed = sum(value[0] for value in spectra.values())
    values = np.concatenate([np.concatenate(value) for value in spectra.values()])
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(total))):
        raise JitterError(f"plot {plot.name!r} holds nan or inf noise")
    if np.any(total <= 0) or np.max(np.abs(summed / total - 1)) > 0.02:
        raise JitterError(f"devices of plot {plot.name!r} do not add up to its output noise")
    return spectra


def device_path(name):
    """Instance path of a device's noise vector (xbias.xmn1 from onoise.m.xbias.xmn1.msky130_...)."""
    path = NOISE_VECTOR.sub("", name)
    kind, _, rest = path.partition(".")
    return rest if kind in ("m", "r", "c", "d", "q") and rest else path


def log_interpolate(frequency, density, points):
    """A density taken log-log onto points (Hz); zeros stay at the floor of 1e-60."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-60)
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def stage_phase_noise(sensitivity, thermal, flicker, frequency, carrier, offsets=OFFSETS):
    """Single-sided S_phi (rad^2/Hz) at offsets from one stage's noise into its node.

    sensitivity holds the node's value (rad/C) at each bias point of one cycle; thermal and flicker are
    (device, bias point, frequency) noise currents (A^2/Hz) into the held node. Thermal noise folds from
    every harmonic, so it takes the cycle's mean of the squared sensitivity at the carrier's density.
    Flicker is slow, so each device's noise takes the cycle's mean of sensitivity times its amplitude at
    each offset, the devices adding as powers.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    thermal = np.asarray(thermal, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    points = sensitivity.size
    if thermal.ndim != 3 or thermal.shape != flicker.shape or thermal.shape[1] != points:
        raise JitterError(f"noise of shape {thermal.shape} and {flicker.shape} for {points} bias points")
    if thermal.shape[2] != np.size(frequency):
        raise JitterError("noise and frequency lengths differ")

    white = np.zeros(points)
    for device in range(thermal.shape[0]):
        for point in range(points):
            white[point] += log_interpolate(frequency, thermal[device, point], [carrier])[0]
    slow = np.zeros(np.size(offsets))
    for device in range(flicker.shape[0]):
        amplitude = np.array([np.sqrt(log_interpolate(frequency, flicker[device, point], offsets))
                              for point in range(points)])
        slow += np.mean(sensitivity[:, None] * amplitude, axis=0) ** 2
    return (slow + np.mean(sensitivity ** 2 * white)) / (2 * np.pi * np.asarray(offsets)) ** 2


# decks

def _levels(names, value_of, vdd):
    return [f"v{name} {name} 0 {vdd * value_of(name)}" for name in names]


def _settings(band, code):
    """Control lines that set the oscillator deck's band and code."""
    lines = [f"alter vcode{index}_level dc = {(code >> index) & 1}" for index in range(8)]
    for index in range(5):
        level = (band >> index) & 1
        lines.append(f"alter @vband{index}_level[pwl] = [ 0 {level} 1 {level} ]")
    return lines


def _oscillator(ctx, title, elements, runs):
    text = blocks.oscillator_deck(ctx, title, runs)
    head, marker, tail = text.partition("\n.control\n")
    if not marker:
        raise JitterError("oscillator deck has no control section")
    return head + "\n" + "\n".join(elements) + marker + tail


def _pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def _tran(period, stop, steps):
    tmax = period / steps
    return f"tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}"


def gain_deck(ctx, band, code, period):
    """Free-running ring, then sinks of STEP_CURRENT on ictl and into nbias, each between two plain spans."""
    length = STEP_PERIODS * period
    spans = [(0.0, SETTLE + length)]
    for _ in range(4):
        spans.append((spans[-1][1], spans[-1][1] + length))
    stop = spans[-1][1]

    def step(span):
        start, end = spans[span]
        return _pwl([(0, 0), (start, 0), (start + 20e-12, STEP_CURRENT), (end, STEP_CURRENT),
                     (end + 20e-12, 0), (stop + 1e-9, 0)])

    elements = [f"istep_ictl ictl 0 pwl({step(1)})", f"istep_mirror 0 xring.{MIRROR_NODE} pwl({step(3)})"]
    run = _settings(band, code) + [f"save v(xring.{KICKED_NODE})", _tran(period, stop, GAIN_STEPS_PER_CYCLE),
                                   f"write ring_gain.raw v(osc) v(xring.{KICKED_NODE})", "destroy all"]
    return _oscillator(ctx, "ring gain against its control currents", elements, [run]), spans


def kick_times(rising, period, start=KICK_START, count=KICKS, spacing=KICK_SPACING):
    """Kick times that step once across a period, spacing periods apart, from a rising crossing."""
    first = math.ceil((start - rising) / period)
    return [rising + (first + index * spacing + (index + 0.5) / count) * period for index in range(count)]


def kick_stop(kicks, period, settle=KICK_SETTLE):
    """End of the kick runs: the last kick's window reaches a period past its settle, and a crossing past that."""
    return max(kicks) + (settle + 2) * period


def kick_deck(ctx, band, code, period, kicks, amplitude, name):
    """The ring with a current pulse of amplitude into the kicked node at each kick (0 for the kick-free run)."""
    points = [(0.0, 0.0)]
    for kick in kicks:
        points += [(kick, 0.0), (kick + KICK_EDGE, amplitude), (kick + KICK_EDGE + KICK_WIDTH, amplitude),
                   (kick + 2 * KICK_EDGE + KICK_WIDTH, 0.0)]
    stop = kick_stop(kicks, period)
    nodes = [f"v(xring.{node})" for node in STAGE_NODES] + ["v(ictl)", f"v(xring.{MIRROR_NODE})"]
    saved = " ".join(nodes)
    run = _settings(band, code) + [f"save {saved}", _tran(period, stop, STEPS_PER_CYCLE),
                                   f"write {name}.raw {saved}", "destroy all"]
    elements = [f"ikick 0 xring.{KICKED_NODE} pwl({_pwl(points)})"]
    return _oscillator(ctx, f"ring with charge kicks of {amplitude:g} A", elements, [run])


def _noise(output, name):
    # the summary argument makes ngspice keep each device's spectrum, and leaves the integrated plot current
    low, high, points = NOISE_SWEEP
    return [f"noise v({output}) vinput dec {points} {low:g} {high:g} 1", "setplot noise1",
            f"write {name}.raw", "destroy all"]


def stage_deck(ctx, band, vdd, holds, control, mirror):
    """The ring with every stage node held at each bias point, noise current into the kicked node.

    Holding the control nets keeps the mirrors' noise out; it is taken with the ring's current sources.
    """
    lines = ["stage noise at the bias points of one cycle", *(f".include {path}" for path in ctx.includes()),
             # KLU gives wrong .noise results
             ".options sparse",
             f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
             *_levels([f"band{index}" for index in range(5)], lambda name: (band >> int(name[-1])) & 1, vdd),
             "xring ictl band0 band1 band2 band3 band4 en osc vdd 0 ring",
             "xoutbuf_in osc 0 0 vdd vdd osc_outbuf sky130_fd_sc_hd__inv_1",
             "xdivider_in osc 0 0 vdd vdd osc_divider sky130_fd_sc_hd__inv_1",
             "cdivider_in osc_divider 0 4f",
             f"vhold_ictl ictl 0 {control:.6f}", f"vhold_mirror xring.{MIRROR_NODE} 0 {mirror:.6f}"]
    lines += [f"vhold_{node} xring.{node} 0 0" for node in STAGE_NODES]
    lines += [f"hsense sense 0 vhold_{KICKED_NODE} 1", "vinput input 0 dc 0 ac 1", "rinput input 0 1 noisy=0",
              ".control", "set num_threads=1"]
    for index, point in enumerate(holds):
        lines += [f"alter vhold_{node} dc = {value:.6f}" for node, value in zip(STAGE_NODES, point)]
        lines += _noise("sense", f"stage_{index}")
    lines += [f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def source_deck(ctx, band, code, trim, vdd, vref):
    """Noise currents into ictl and the mirror node from the ring's sources, and into vp from the pump
    with both its sources on (a second pump, held at vref)."""
    bits = {**{f"code{index}": (code >> index) & 1 for index in range(8)},
            **{f"band{index}": (band >> index) & 1 for index in range(5)},
            **{f"trim{index}": (trim >> index) & 1 for index in range(4)},
            "up": 0, "upb": 1, "dn": 0, "dnb": 1, "ring_en": 0,
            "up_on": 1, "upb_on": 0, "dn_on": 1, "dnb_on": 0}
    lines = ["noise of the ring's current sources and the pump", *(f".include {path}" for path in ctx.includes()),
             # KLU gives wrong .noise results
             ".options sparse",
             f"vdd vdd 0 {vdd}", "xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias",
             *_levels(bits, bits.get, vdd),
             "xcp up upb dn dnb trim0 trim1 trim2 trim3 vdd vp ngm nflat pflat vdd 0 cp",
             "xlpf vp vref vdd 0 lpf",
             "xvtoi vp vref ictl ngm vdd 0 vtoi",
             "xidac code0 code1 code2 code3 code4 code5 code6 code7 ictl nflat vdd 0 idac",
             # the ring stays stopped: only its control mirror matters here
             "xring ictl band0 band1 band2 band3 band4 ring_en osc vdd 0 ring",
             "xoutbuf_in osc 0 0 vdd vdd osc_outbuf sky130_fd_sc_hd__inv_1",
             "xdivider_in osc 0 0 vdd vdd osc_divider sky130_fd_sc_hd__inv_1",
             "xcp_on up_on upb_on dn_on dnb_on trim0 trim1 trim2 trim3 vdd vp_on ngm nflat pflat vdd 0 cp",
             f"vhold_vp_on vp_on 0 {vref:.6f}",
             # a 1 F capacitor shorts a node above 1 kHz and leaves its operating point alone
             "vsense_ictl ictl ictl_short 0", "cshort_ictl ictl_short 0 1",
             f"vsense_mirror xring.{MIRROR_NODE} mirror_short 0", "cshort_mirror mirror_short 0 1",
             "hictl sense_ictl 0 vsense_ictl 1", "hmirror sense_mirror 0 vsense_mirror 1",
             "hvp sense_vp 0 vhold_vp_on 1",
             "vinput input 0 dc 0 ac 1", "rinput input 0 1 noisy=0",
             ".control", "set num_threads=1"]
    for name in ("ictl", "mirror", "vp"):
        lines += _noise(f"sense_{name}", f"source_{name}")
    lines += [f"echo {blocks.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


# runs

def _read(ctx, name):
    try:
        return raw.read_last(ctx.folder / f"{name}.raw")
    except raw.RawFileError as error:
        raise JitterError(f"{name}: {error}") from error


def _vector(plot, name):
    try:
        return np.real(np.asarray(plot[name]))
    except KeyError as error:
        raise JitterError(str(error)) from error


def _run_all(ctx, decks):
    """Run (name, text) decks one after the other, as under signoff, where every corner has one core."""
    return [blocks.run(ctx, name, text) for name, text in decks]


def _check_ring_nets(ctx):
    """The ring subcircuit of the netlist must name the stage and mirror nets that the decks reach into."""
    try:
        text = Path(ctx.netlist).read_text().lower()
    except OSError as error:
        raise JitterError(f"netlist unreadable: {error}") from error
    match = re.search(r"^\.subckt\s+ring\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise JitterError(f"{ctx.netlist}: no ring subcircuit")
    nets = set(re.findall(r"[^\s=()]+", match.group(1)))
    missing = [node for node in (*STAGE_NODES, MIRROR_NODE) if node not in nets]
    if missing:
        raise JitterError(f"the ring subcircuit names no net {', '.join(missing)}")


@dataclasses.dataclass
class Ring:
    """What the ring's runs measured: its devices' free-running phase noise, its gains against its control
    currents, and the noise spectra of its sources and of the pump."""

    band: int
    code: int
    sensitivity: Sensitivity
    free_running: np.ndarray
    gain_control: float
    gain_mirror: float
    sources: dict
    source_frequency: np.ndarray

    @property
    def carrier(self):
        return 1 / self.sensitivity.period


@dataclasses.dataclass
class Estimate:
    """Figures, notes and the output phase noise (single-sided S_phi at offsets) of each source group, with the
    free-running noise of the accumulating groups (FREE_RUNNING)."""

    figures: dict
    notes: list
    offsets: np.ndarray
    spectra: dict
    carrier: float


def _parameters(values):
    if isinstance(values, model.Parameters):
        return values
    if not isinstance(values, dict):
        raise JitterError(f"parameters must be a dict, not {type(values).__name__}")
    try:
        return model.Parameters.from_dict({key: value for key, value in values.items()
                                           if not key.startswith("report_")})
    except ValueError as error:
        raise JitterError(f"parameters: {error}") from error


def measure_ring(ctx, params, band, code, trim):
    """Every run of the estimate, in ctx's folder."""
    vdd = params.vdd
    guess = 1 / float(params.curves[band](code))

    # oscillator gain and kick schedule, beside the source noise
    text, spans = gain_deck(ctx, band, code, guess)
    _run_all(ctx, [("ring_gain", text), ("source_noise", source_deck(ctx, band, code, trim, vdd, params.vref))])
    gain = _read(ctx, "ring_gain")
    base, control_step, middle, mirror_step, last = blocks.segment_frequencies(
        spans, blocks.ring_edges(ctx, "ring_gain"), count=COUNT_PERIODS, settle=2)
    rising = waves.crossings(_vector(gain, "time"), _vector(gain, f"v(xring.{KICKED_NODE})"), vdd / 2, rising=True)
    rising = rising[rising < spans[0][1]]
    if rising.size < 6:
        raise JitterError(f"{rising.size} rising crossings of {KICKED_NODE} before the first step")
    period = float(np.mean(np.diff(rising[-5:])))

    # kick-free and kicked runs
    kicks = kick_times(rising[-1], period)
    _run_all(ctx, [(name, kick_deck(ctx, band, code, period, kicks, amplitude, name))
                   for name, amplitude in (("kick_free", 0.0), ("kicked", KICK_CURRENT))])
    free = _read(ctx, "kick_free")
    kicked = _read(ctx, "kicked")
    node = f"v(xring.{KICKED_NODE})"
    free_time = _vector(free, "time")
    sensitivity = kick_response((free_time, _vector(free, node)), (_vector(kicked, "time"), _vector(kicked, node)),
                                kicks, KICK_CURRENT * (KICK_WIDTH + KICK_EDGE), vdd / 2)

    # bias points over the kick-free run's last whole cycle
    cycle = waves.crossings(free_time, _vector(free, node), vdd / 2, rising=True)[-2:]
    if cycle.size != 2:
        raise JitterError("kick-free run has no whole last cycle")
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = cycle[0] + phases / (2 * np.pi) * (cycle[1] - cycle[0])
    holds = np.array([np.interp(times, free_time, _vector(free, f"v(xring.{stage})")) for stage in STAGE_NODES]).T
    control = waves.average(free_time, _vector(free, "v(ictl)"), *cycle)
    mirror = waves.average(free_time, _vector(free, f"v(xring.{MIRROR_NODE})"), *cycle)
    blocks.run(ctx, "stage_noise", stage_deck(ctx, band, vdd, holds, control, mirror))

    # ring devices, every stage alike
    plots = [device_spectra(_read(ctx, f"stage_{index}")) for index in range(BIAS_POINTS)]
    frequency = _vector(_read(ctx, "stage_0"), "frequency")
    devices = sorted(plots[0])
    if any(sorted(plot) != devices for plot in plots):
        raise JitterError("bias points name different devices")
    totals = np.array([[plot[device][0] for plot in plots] for device in devices])
    flicker = np.array([[plot[device][1] for plot in plots] for device in devices])
    free_running = STAGES * stage_phase_noise(sensitivity.at(phases), np.maximum(totals - flicker, 0.0), flicker,
                                              frequency, 1 / sensitivity.period)

    return Ring(band=band, code=code, sensitivity=sensitivity, free_running=free_running,
                gain_control=(control_step - (base + middle) / 2) / STEP_CURRENT,
                gain_mirror=(mirror_step - (middle + last) / 2) / STEP_CURRENT,
                sources={name: device_spectra(_read(ctx, f"source_{name}")) for name in ("ictl", "mirror", "vp")},
                source_frequency=_vector(_read(ctx, "source_ictl"), "frequency"))


def source_noise(ring):
    """Free-running S_phi (rad^2/Hz at OFFSETS) of the ring's current sources and of the pump side that
    reaches ictl, and the ring sources' share of each device, as frequency noise through the measured gains."""
    groups = {group: np.zeros(OFFSETS.size) for group in ("ring_sources", "pump")}
    devices = {}
    for name, gain in (("ictl", ring.gain_control), ("mirror", ring.gain_mirror)):
        for device, (total, _) in ring.sources[name].items():
            path = device_path(device)
            group = "pump" if path.startswith(PUMP_DEVICES) else "ring_sources"
            share = gain ** 2 * log_interpolate(ring.source_frequency, total, OFFSETS) / OFFSETS ** 2
            groups[group] += share
            if group == "ring_sources":
                devices[path] = devices.get(path, 0.0) + share
    return groups, devices


def pump_current(ring, params):
    """Noise current (A^2/Hz at OFFSETS) the pump leaves in vp, on only for the reset pulse each cycle.

    White noise scales with the duty, flicker (slow against the cycle) with its square.
    """
    duty = params.t_reset_s * params.fref
    total = sum(value[0] for value in ring.sources["vp"].values())
    flicker = sum(value[1] for value in ring.sources["vp"].values())
    return (duty ** 2 * log_interpolate(ring.source_frequency, flicker, OFFSETS)
            + duty * log_interpolate(ring.source_frequency, np.maximum(total - flicker, 0.0), OFFSETS))


def shaped(params, trim, ring, mode):
    """(output S_phi of each group, crystal's jitter, refbuf's jitter, the error transfer squared) through
    the linear loop at N = DIVIDE in mode; the oscillator side is high-passed, the reference side low-passed.

    Sources without a dc point that carries their noise take their budget as white phase at the detector.
    """
    loop = model.linear_loop(params, DIVIDE, trim, mode)
    error = np.abs(loop.error(OFFSETS)) ** 2
    closed = np.abs(loop.closed_loop(OFFSETS)) ** 2
    output = DIVIDE * params.fref
    to_output = (2 * np.pi * output) ** 2
    groups, _ = source_noise(ring)
    spectra = {
        "ring_devices": ring.free_running * error,
        "ring_sources": groups["ring_sources"] * error,
        "pump": groups["pump"] * error
        + to_output * closed * pump_current(ring, params) / (params.icp(trim) * params.fref) ** 2,
    }
    crystal = DIVIDE ** 2 * closed * 2 * 10 ** (CRYSTAL_DBC / 10)
    crystal_s = integrated_jitter(OFFSETS, crystal, output)
    shape = np.trapezoid(closed * OFFSETS, np.log(OFFSETS))
    refbuf_s = math.sqrt(max(model.BUDGET["reference"] ** 2 - crystal_s ** 2, 0.0))
    spectra["reference"] = crystal + to_output * closed * refbuf_s ** 2 / shape
    spectra["detector"] = to_output * closed * model.BUDGET["detector"] ** 2 / shape
    return spectra, crystal_s, refbuf_s, error


def combine(params, trim, ring, notes):
    """Every source through the linear loop in hold, integrated over the jitter band, and the total in
    tracking beside it."""
    output = DIVIDE * params.fref
    groups, devices = source_noise(ring)
    spectra, crystal_s, refbuf_s, error = shaped(params, trim, ring, "hold")
    tracking, _, _, _ = shaped(params, trim, ring, "tracking")
    notes.append(f"divider, pfd and samplers: no dc point carries their noise, so they take the budget of "
                 f"{model.BUDGET['detector'] * 1e12:.1f} ps as white phase at the detector")
    notes.append(f"refbuf: switching only, so it takes what the reference budget leaves beside the crystal "
                 f"({refbuf_s * 1e12:.2f} ps)")
    notes.append("an estimate: impulse sensitivity from charge kicks and .noise at the cycle's bias points, "
                 "through the linear loop in hold")
    if abs(ring.carrier / output - 1) > 0.02:
        notes.append(f"the ring ran at {ring.carrier / 1e6:.1f} MHz in band {ring.band} at code {ring.code}, "
                     f"not at {output / 1e6:.0f} MHz")

    # by group, and the ring's current sources by block and device
    jitter = {group: integrated_jitter(OFFSETS, spectra[group], output) for group in GROUPS}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    tracking_s = integrated_jitter(OFFSETS, sum(tracking[group] for group in GROUPS), output)
    notes.append(f"tracking: the integral path linearised at {model.DETECTOR_SIGMA * 1e12:.0f} ps of detector "
                 f"jitter, without the bang-bang path's own dither")
    by_block = {}
    for path in devices:
        devices[path] = integrated_jitter(OFFSETS, devices[path] * error, output)
        block = path.split(".")[0]
        by_block[block] = math.hypot(by_block.get(block, 0.0), devices[path])
    largest = sorted(devices, key=devices.get, reverse=True)[:3]
    notes.append("largest ring current sources: " + ", ".join(
        f"{path.rsplit('.', 1)[0] if path.count('.') > 1 else path} {devices[path] * 1e12:.1f} ps"
        for path in largest))

    gamma_rms, gamma_dc = ring.sensitivity.gamma(params.vdd)
    spectra["total"] = sum(spectra[group] for group in GROUPS)
    figures = {
        "jitter_hold_ps": total * 1e12,
        # share of the total jitter power from the sources that reach the ring through I_ring
        "ring_supply_jitter_share_pct": 100 * sum(jitter[group] ** 2 for group in SUPPLY_BORNE) / total ** 2,
        **{f"jitter_{group}_ps": jitter[group] * 1e12 for group in GROUPS},
        **{f"jitter_ring_sources_{name}_ps": by_block.get(block, 0.0) * 1e12
           for block, name in SOURCE_BLOCKS.items()},
        "jitter_crystal_ps": crystal_s * 1e12,
        "jitter_tracking_ps": tracking_s * 1e12,
        "phase_noise_1mhz_dbc": float(dbc(np.interp(1e6, OFFSETS, spectra["total"]))),
        "ring_band": ring.band,
        "ring_code": ring.code,
        "ring_mhz": ring.carrier / 1e6,
        "ring_free_1mhz_dbc": float(dbc(np.interp(1e6, OFFSETS, ring.free_running))),
        "ring_sources_free_1mhz_dbc": float(dbc(np.interp(1e6, OFFSETS, groups["ring_sources"]))),
        "isf_gamma_rms": gamma_rms,
        "isf_gamma_dc": gamma_dc,
        "isf_node_ff": ring.sensitivity.node_capacitance * 1e15,
        "ring_df_di_mhz_per_ua": ring.gain_control / 1e12,
        "ring_df_di_mirror_mhz_per_ua": ring.gain_mirror / 1e12,
        "pump_trim": trim,
    }
    spectra["ring_free"] = ring.free_running
    spectra["ring_sources_free"] = groups["ring_sources"]
    return Estimate(figures, notes, OFFSETS, spectra, output)


def run(ctx, values, trims, source):
    """The estimate at ctx's corner, with its spectra; trims is the gain trim table by band (or one trim), which
    source names."""
    params = _parameters(values)
    _check_ring_nets(ctx)
    band = model.choose_band(params, DIVIDE)
    try:
        code = round(model.lock_code(params, band, DIVIDE))
    except ValueError as error:
        raise JitterError(f"no lock code at N = {DIVIDE}: {error}") from error
    if isinstance(trims, (list, tuple)):
        if len(trims) != model.BANDS:
            raise JitterError(f"trim table of {len(trims)} entries, {model.BANDS} expected")
        trim = trims[band]
    else:
        trim = trims
    if isinstance(trim, bool) or trim not in range(model.TRIMS):
        raise JitterError(f"pump trim {trim!r}")
    notes = [f"pump trim {trim}, band {band}'s entry at N = {DIVIDE} in {source}"]

    # parallel copies of a kit transistor run as one instance of that many
    ctx = blocks.lean(bench.subfolder(ctx, "jitter"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ring = measure_ring(ctx, params, band, code, trim)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = combine(params, trim, ring, notes)
    result.figures["jitter_cpu_s"] = (used.ru_utime + used.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def estimate(ctx, params, trims, source):
    """(figures, notes) of the jitter estimate at ctx's corner from the measured parameters."""
    result = run(ctx, params, trims, source)
    return result.figures, result.notes


# plot

def plot_phase_noise(result, path, label):
    """Phase noise at the output in hold by source, and the free-running ring's devices."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.semilogx(result.offsets, dbc(result.spectra["total"]), color="black", linewidth=3, alpha=0.35,
                  label=f"total ({result.figures['jitter_hold_ps']:.2f} ps rms)")
    for group in GROUPS:
        axis.semilogx(result.offsets, dbc(result.spectra[group]), linewidth=1,
                      label=f"{LABELS[group]} ({result.figures[f'jitter_{group}_ps']:.2f} ps)")
    axis.semilogx(result.offsets, dbc(result.spectra["ring_free"]), color="grey", linestyle="--", linewidth=0.8,
                  label="ring devices, free running")
    axis.set_xlim(*BAND)
    axis.set_xlabel("offset from 800 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(label, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    args = bench.add_run_options(parser).parse_args(argv)
    ctx = bench.context("jitter", args.corner, False, args.out, args.extracted)
    params = _parameters(blocks.measure(ctx))

    # the pump trim that the chip chooses, from the RTL itself
    from brefab import jitter_bench

    result = run(ctx, params, jitter_bench.chip_trims(ctx, params), jitter_bench.TRIM_SOURCE)
    if args.plot:
        ring = "extracted ring" if args.extracted else "schematic ring"
        plot_phase_noise(result, args.plot, f"phase noise at 800 MHz in hold, an estimate "
                                             f"({args.corner}, {ring}, {date.today()})")
    for note in result.notes:
        print(f"note: {note}")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    from brefab.harness import HarnessError

    bench.exit_with(main, (SimulationFailed, HarnessError), "jitter estimate failed")
