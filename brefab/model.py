"""Edge-by-edge model of the Brefab loop and its linear loop equations."""

import bisect
import dataclasses
import functools
import math
import numbers

import numpy as np
from scipy import interpolate, optimize, signal

from brefab import measure

BANDS = 32
CODES = 256
TRIMS = 16
DIVIDES = range(8, 17)
NOMINAL_TRIM = 8
TAU_W_MIN = 60e-12
DETECTOR_SIGMA = 3e-12
FINEST_GEAR = 1 / 256
BANDWIDTH_WINDOW = (3e6, 5e6)
JITTER_BAND = (10e3, 25e6)

# the pump loses its current within this much of either rail
HEADROOM_V = 0.3

# jitter budget at 800 MHz in hold, s rms from 10 kHz to 25 MHz
BUDGET = {
    "ring_devices": 5e-12,
    "ring_sources": 4e-12,
    "pump": 2e-12,
    "detector": 1.5e-12,
    "reference": 1.5e-12,
}
ACCUMULATING = ("ring_devices", "ring_sources")

# accumulating noise: frequency noise as first-order autoregressive stages, three a decade from 1 kHz to
# 25 MHz, and one white
NOISE_CORNERS = (*np.geomspace(1e3, 25e6, 14).tolist(), math.inf)
NOISE_FIT_DB = 1.0
NOISE_BLOCK = 4096


# parameters

def _number(value, name, low=-math.inf, high=math.inf, above=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value} is not finite")
    if value < low or (above and value == low) or value > high:
        raise ValueError(f"{name}: {value:g} is outside {low:g} to {high:g}")
    return value


def _integer(value, name, low, high):
    number = _number(value, name, low, high)
    if not number.is_integer():
        raise ValueError(f"{name}: {value!r} is not a whole number")
    return int(number)


def _sequence(value, name, length=None):
    if isinstance(value, np.ndarray):
        value = value.tolist()
    if not isinstance(value, (list, tuple)):
        raise ValueError(f"{name}: {value!r} is not a list")
    if length is not None and len(value) != length:
        raise ValueError(f"{name}: {len(value)} entries, {length} expected")
    if not value:
        raise ValueError(f"{name} is empty")
    return value


def _numbers(value, name, length=None, **bounds):
    return tuple(_number(entry, f"{name}[{index}]", **bounds)
                 for index, entry in enumerate(_sequence(value, name, length)))


class Unmeasured(LookupError):
    """A ring table entry that the bench did not measure was read."""


class PartialRow:
    """One band's frequencies by code where only some codes were measured: reading any other code raises."""

    def __init__(self, band, measured):
        self.band = band
        self.measured = dict(measured)

    def __len__(self):
        return CODES

    def __getitem__(self, code):
        if isinstance(code, slice) or code not in self.measured:
            raise Unmeasured(f"ring_hz of band {self.band} at code {code} was not measured; measured codes "
                             f"{sorted(self.measured) or 'none'}")
        return self.measured[code]


class PartialCurve:
    """The curve of a band not measured at every table code: any use raises."""

    def __init__(self, band):
        self.band = band

    def _fail(self, *args, **kwargs):
        raise Unmeasured(f"the curve of band {self.band} was not measured at every table code")

    __call__ = derivative = _fail


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    fref: float
    vref: float
    ring_codes: tuple
    ring_hz: tuple
    kp_bands: tuple
    kp_per_v: tuple
    supply_per_v: float
    icp_up_a: tuple
    icp_dn_a: tuple
    t_reset_s: float
    r_ohm: float
    c2_f: float
    tau_early_s: float
    tau_late_s: float
    offset_s: float
    t_div_s: float

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ValueError(f"parameters must be a dict, not {type(values).__name__}")
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in values]
        extra = [name for name in values if name not in names]
        if missing or extra:
            raise ValueError(f"parameters missing {missing}, unknown {extra}")

        corner = values["corner"]
        if not isinstance(corner, str) or not corner:
            raise ValueError(f"corner: {corner!r} is not a name")
        vdd = _number(values["vdd"], "vdd", 0.0, above=True)
        vref = _number(values["vref"], "vref", 0.0, vdd, above=True)

        codes = tuple(_integer(code, f"ring_codes[{index}]", 0, CODES - 1)
                      for index, code in enumerate(_sequence(values["ring_codes"], "ring_codes")))
        if any(second <= first for first, second in zip(codes, codes[1:])):
            raise ValueError(f"ring_codes {codes} are not ascending")
        if not {0, 128, CODES - 1} <= set(codes):
            raise ValueError(f"ring_codes {codes} lack 0, 128 or 255")
        # an entry the bench did not measure is None, and reading it raises Unmeasured
        table = []
        for band, row in enumerate(_sequence(values["ring_hz"], "ring_hz", BANDS)):
            row = tuple(None if entry is None else _number(entry, f"ring_hz[{band}][{index}]", 0.0, above=True)
                        for index, entry in enumerate(_sequence(row, f"ring_hz[{band}]", len(codes))))
            measured = [entry for entry in row if entry is not None]
            if any(second <= first for first, second in zip(measured, measured[1:])):
                raise ValueError(f"ring_hz[{band}] does not rise with the code")
            table.append(row)

        kp_bands = tuple(_integer(band, f"kp_bands[{index}]", 0, BANDS - 1)
                         for index, band in enumerate(_sequence(values["kp_bands"], "kp_bands")))
        if len(set(kp_bands)) != len(kp_bands):
            raise ValueError(f"kp_bands {kp_bands} repeat a band")
        kp = _numbers(values["kp_per_v"], "kp_per_v", len(kp_bands), low=0.0, above=True)
        # the ring must keep running with vp at either end of the pump's range
        if max(kp) * (vdd - HEADROOM_V) >= 1.0:
            raise ValueError(f"kp_per_v {max(kp):g} stops the ring within the pump's range")

        return cls(
            corner=corner,
            vdd=vdd,
            fref=_number(values["fref"], "fref", 0.0, above=True),
            vref=vref,
            ring_codes=codes,
            ring_hz=tuple(table),
            kp_bands=kp_bands,
            kp_per_v=kp,
            supply_per_v=_number(values["supply_per_v"], "supply_per_v"),
            icp_up_a=_numbers(values["icp_up_a"], "icp_up_a", TRIMS, low=0.0, above=True),
            icp_dn_a=_numbers(values["icp_dn_a"], "icp_dn_a", TRIMS, low=0.0, above=True),
            t_reset_s=_number(values["t_reset_s"], "t_reset_s", 0.0),
            r_ohm=_number(values["r_ohm"], "r_ohm", 0.0, above=True),
            c2_f=_number(values["c2_f"], "c2_f", 0.0, above=True),
            tau_early_s=_number(values["tau_early_s"], "tau_early_s", 0.0, above=True),
            tau_late_s=_number(values["tau_late_s"], "tau_late_s", 0.0, above=True),
            offset_s=_number(values["offset_s"], "offset_s"),
            t_div_s=_number(values["t_div_s"], "t_div_s", 0.0, above=True),
        )

    def to_dict(self):
        values = {}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "ring_hz":
                value = [list(row) for row in value]
            elif isinstance(value, tuple):
                value = list(value)
            values[field.name] = value
        return values

    def replaced(self, **changes):
        """A copy with some entries changed, checked as from_dict checks."""
        return Parameters.from_dict({**self.to_dict(), **changes})

    def with_window(self, early=TAU_W_MIN, late=TAU_W_MIN):
        """A copy with the window samplers at the given windows (the minimum by default)."""
        return self.replaced(tau_early_s=early, tau_late_s=late)

    @functools.cached_property
    def curves(self):
        # monotone cubic through the measured codes, so the DAC never reverses between them
        return [PartialCurve(band) if None in row else interpolate.PchipInterpolator(self.ring_codes, row)
                for band, row in enumerate(self.ring_hz)]

    @functools.cached_property
    def table(self):
        """Ring frequency (Hz) at vp = vref and nominal vdd, [band][code] as Python floats.

        A band not measured at every table code gives only its measured codes.
        """
        codes = np.arange(CODES)
        rows = []
        for band, (row, curve) in enumerate(zip(self.ring_hz, self.curves)):
            if None in row:
                rows.append(PartialRow(band, {code: entry for code, entry in zip(self.ring_codes, row)
                                              if entry is not None}))
            else:
                rows.append(curve(codes).tolist())
        return rows

    def whole_bands(self):
        """Bands measured at every table code."""
        return [band for band, row in enumerate(self.ring_hz) if None not in row]

    def kp(self, band):
        """k_p (1/V) of the nearest band in which it was measured, the slope at vp = vref at its operating point."""
        nearest = min(range(len(self.kp_bands)), key=lambda index: (abs(self.kp_bands[index] - band),
                                                                  self.kp_bands[index]))
        return self.kp_per_v[nearest]

    def icp(self, trim):
        """Mean of the up and down currents (A) at a trim."""
        return 0.5 * (self.icp_up_a[trim] + self.icp_dn_a[trim])

    def lsb(self, band, code):
        """DAC step as a share of f, from the slope of the ring table at a (real) code."""
        curve = self.curves[band]
        return float(curve.derivative()(code) / curve(code))


def ring_frequency(params, band, code, vp, supply=0.0):
    """f = F_band(code) (1 + k_p (vp - vref)) (1 + supply_per_v dvdd)."""
    return (float(params.curves[band](code)) * (1 + params.kp(band) * (vp - params.vref))
            * (1 + params.supply_per_v * supply))


def choose_band(params, divide):
    """Band that band search keeps: a binary search at code 128, then the nearer bracketing band."""
    target = divide * params.fref
    band = 0
    for bit in (16, 8, 4, 2, 1):
        if params.table[band + bit][128] >= target:
            band += bit
    candidates = [band] + ([band + 1] if band + 1 < BANDS else [])
    return min(candidates, key=lambda candidate: (abs(params.table[candidate][128] - target), candidate))


def lock_code(params, band, divide):
    """Real DAC code at which the ring runs at N fref with vp at vref."""
    target = divide * params.fref
    curve = params.curves[band]
    low, high = float(curve(0)), float(curve(CODES - 1))
    if not low <= target <= high:
        raise ValueError(f"band {band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz, "
                         f"{target / 1e6:.1f} MHz is out of reach")
    return optimize.brentq(lambda code: float(curve(code)) - target, 0, CODES - 1, xtol=1e-9)


def locked_parameters(params, divide, fraction=0.0, band=None):
    """(parameters, band, code) with fref moved so that the lock code lies fraction above code.

    The move is under one DAC step, so it changes nothing in the loop's dynamics.
    """
    if band is None:
        band = choose_band(params, divide)
    code = min(max(round(lock_code(params, band, divide)), 0), CODES - 1)
    exact = _number(code + fraction, "code + fraction", 0, CODES - 1)
    fref = float(params.curves[band](exact)) / divide
    return params.replaced(fref=fref), band, code


# edge model

@dataclasses.dataclass
class Cycle:
    bb_late: bool
    win_early: bool
    win_late: bool
    fb_edges: list
    phase_error_s: float
    frequency_hz: float
    vp: float
    peak_frequency_hz: float


def stage_spectra(fref, frequency):
    """One-sided spectra (1/Hz) of unit-variance stages sampled at fref, one row a stage of NOISE_CORNERS."""
    decay = np.exp(-2 * np.pi * np.array(NOISE_CORNERS) / fref)[:, None]
    angle = 2 * np.pi * np.asarray(frequency, dtype=float) / fref
    return 2 / fref * (1 - decay ** 2) / (1 - 2 * decay * np.cos(angle) + decay ** 2)


def _frequency_noise(frequency, phase_psd, fref):
    """(grid, f^2 S_phi) from the lowest corner to half of fref, the frequency noise of a free-running S_phi in
    shape only; below the lowest offset given, the slope of S_phi's first decade goes on."""
    frequency = np.asarray(frequency, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_psd.shape or frequency.size < 2:
        raise ValueError(f"spectrum of shapes {frequency.shape} and {phase_psd.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_psd))):
        raise ValueError("spectrum holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(phase_psd <= 0):
        raise ValueError("spectrum is not positive on rising frequencies")
    top = 0.5 * fref
    if frequency[-1] < top * (1 - 1e-3):
        raise ValueError(f"spectrum ends at {frequency[-1]:g} Hz, below {top:g} Hz")
    grid = np.geomspace(NOISE_CORNERS[0], top, 301)
    logs = np.log(frequency)
    phase = np.log(phase_psd)
    decade = frequency <= 10 * frequency[0]
    slope = np.polyfit(logs[decade], phase[decade], 1)[0] if np.count_nonzero(decade) > 1 else \
        (phase[1] - phase[0]) / (logs[1] - logs[0])
    phase = np.where(grid < frequency[0], phase[0] + slope * (np.log(grid) - logs[0]),
                     np.interp(np.log(grid), logs, phase))
    return grid, grid ** 2 * np.exp(phase)


def shape_error(shares, frequency, phase_psd, fref):
    """Largest difference (dB) between the stages' summed spectrum, at its best level, and the frequency noise
    of S_phi."""
    grid, target = _frequency_noise(frequency, phase_psd, fref)
    ratio = 10 * np.log10(np.asarray(shares, dtype=float) @ stage_spectra(fref, grid) / target)
    return float(np.max(ratio) - np.min(ratio)) / 2


def noise_shape(frequency, phase_psd, fref):
    """Variance shares of the stages whose sum follows the frequency noise of a free-running S_phi within
    NOISE_FIT_DB.

    The sum is the ring's phase step a cycle, T times the cycle's frequency noise, so the phase at the reference
    edges follows S_phi as the samples of a continuous phase do, aliases included: within 0.6 dB up to a fifth
    of fref.
    """
    grid, target = _frequency_noise(frequency, phase_psd, fref)
    # least squares relative to the target, so that every decade weighs alike
    stages = stage_spectra(fref, grid)
    weights, _ = optimize.nnls((stages / target).T, np.ones(grid.size))
    shares = tuple((weights / np.sum(weights)).tolist())
    error = shape_error(shares, frequency, phase_psd, fref)
    if not error <= NOISE_FIT_DB:
        raise ValueError(f"the stages miss the spectrum by {error:.2f} dB")
    return shares


@functools.lru_cache
def flicker_shape(fref):
    """Variance shares of flicker frequency noise, S_phi falling as 1/f^3."""
    frequency = np.geomspace(NOISE_CORNERS[0], 0.5 * fref, 101)
    return noise_shape(frequency, frequency ** -3.0, fref)


def _shape(value, name):
    shares = _numbers(value, f"shape of {name}", len(NOISE_CORNERS), low=0.0)
    if sum(shares) <= 0:
        raise ValueError(f"shape of {name} is all zero")
    return np.array(shares) / sum(shares)


def ring_stages(params, sources, shapes, trim=NOMINAL_TRIM):
    """Variance (s^2) of each stage's phase steps a cycle, so that each accumulating source of sources leaves
    its jitter (s rms) with its shape.

    The jitter is taken over the jitter band at 800 MHz in hold, through the linear loop's error transfer;
    the ring's phase is the sum of the steps.
    """
    loop = linear_loop(params, 16, trim, "hold")
    frequency = np.geomspace(*JITTER_BAND, 4001)
    phase = stage_spectra(params.fref, frequency) / (2 * np.sin(np.pi * frequency / params.fref)) ** 2
    shaped = np.trapezoid(phase * np.abs(loop.error(frequency)) ** 2, frequency)
    variances = np.zeros(len(NOISE_CORNERS))
    for name, rms in sources.items():
        shares = _shape(shapes[name], name)
        variances += rms ** 2 * shares / (shares @ shaped)
    return variances


class FrequencyNoise:
    """Steps (s) of the ring's phase, one a reference cycle: the sum of the stages, each stationary from the
    first cycle. The normals are drawn a block at a time, so a seed is one sequence however it is read."""

    def __init__(self, variances, fref, random):
        variances = np.asarray(variances, dtype=float)
        self.decay = np.exp(-2 * np.pi * np.array(NOISE_CORNERS) / fref)
        self.drive = np.sqrt(variances * (1 - self.decay ** 2))
        self.random = random
        self.state = np.sqrt(variances) * random.standard_normal(self.decay.size)
        self.values = []
        self.taken = 0

    def _blocks(self, count):
        if not count:
            return np.zeros(0)
        drive = np.hstack([self.random.standard_normal((self.decay.size, NOISE_BLOCK)) for _ in range(count)])
        total = np.zeros(drive.shape[1])
        for stage, decay in enumerate(self.decay):
            # y[n] = decay y[n - 1] + drive[n]
            values, _ = signal.lfilter([self.drive[stage]], [1.0, -decay], drive[stage],
                                       zi=[decay * self.state[stage]])
            self.state[stage] = values[-1]
            total += values
        return total

    def take(self, count):
        """The next count steps as an array."""
        left = self.values[self.taken:]
        needed = max(count - len(left), 0)
        values = np.concatenate((left, self._blocks(-(-needed // NOISE_BLOCK))))
        self.values = values[count:].tolist()
        self.taken = 0
        return values[:count]

    def next(self):
        if self.taken == len(self.values):
            self.values = self._blocks(1).tolist()
            self.taken = 0
        self.taken += 1
        return self.values[self.taken - 1]


def _choice(value, name, allowed):
    if isinstance(value, bool) or int(value) != value or int(value) not in allowed:
        raise ValueError(f"{name} {value!r} is outside {allowed.start} to {allowed.stop - 1}")
    return int(value)


class Loop:
    """The loop from one reference rising edge to the next.

    Times inside a cycle are local, 0 at the cycle's reference edge. vp is held
    as its offset from vref.
    """

    def __init__(self, params, seed=1, noise=True, shapes=None, noise_trim=NOMINAL_TRIM, **budget_overrides):
        """Each source's jitter is its budget unless overridden (s rms). The accumulating sources take their
        shape (variance shares of NOISE_CORNERS) from shapes, and flicker where none is given; their jitter is
        set through the linear loop at noise_trim."""
        if not isinstance(params, Parameters):
            raise TypeError("Loop needs Parameters")
        unknown = sorted(set(budget_overrides) - set(BUDGET))
        if unknown:
            raise ValueError(f"unknown noise sources {unknown}, known {sorted(BUDGET)}")
        self.budget = dict(BUDGET)
        for name, value in budget_overrides.items():
            self.budget[name] = _number(value, name, 0.0)
        shapes = dict(shapes or {})
        unknown = sorted(set(shapes) - set(ACCUMULATING))
        if unknown:
            raise ValueError(f"shapes of {unknown}, only {list(ACCUMULATING)} accumulate")

        self.params = params
        self.period = 1 / params.fref
        self.tau = params.r_ohm * params.c2_f
        self.kp = [params.kp(band) for band in range(BANDS)]
        self.table = params.table

        # without an estimate, flicker frequency noise: it leads the estimates of the ring's sources, and it
        # wanders more at low offsets than a walk of the same rms
        shapes = {name: shapes[name] if name in shapes else flicker_shape(params.fref) for name in ACCUMULATING}
        accumulating = {name: self.budget[name] for name in ACCUMULATING}
        white = math.hypot(*(value for name, value in self.budget.items() if name not in ACCUMULATING))
        white_seed, ring_seed = np.random.SeedSequence(seed).spawn(2)
        self.frequency_noise = None
        if noise and any(accumulating.values()):
            self.frequency_noise = FrequencyNoise(ring_stages(params, accumulating, shapes, noise_trim),
                                                  params.fref, np.random.default_rng(ring_seed))
        self.white_s = white if noise else 0.0
        self.random = np.random.default_rng(white_seed)
        self.normals = []
        self.drawn = 0

        self.shift = 0.0
        self.supply = 0.0
        self.ring_factor = 1.0
        self.offset = 0.0
        self.remaining = None
        self.pending = []
        self.last_fb = None
        self.up = False
        self.down = False
        self.reset_end = None

    def shift_reference(self, seconds):
        """Delay the reference by seconds from the next edge on (a phase step)."""
        seconds = _number(seconds, "reference shift")
        if self.period + self.shift + seconds <= 0:
            raise ValueError(f"a shift of {seconds:g} s leaves no reference period")
        self.shift += seconds

    def set_supply(self, volts):
        """Supply offset (V) from the corner's vdd."""
        self.supply = _number(volts, "supply offset")

    def set_ring_factor(self, factor):
        """The ring's frequency at every band and code times factor, as a change of the die's temperature
        since the table was measured moves it."""
        self.ring_factor = _number(factor, "ring factor", 0.0, above=True)

    def _gaussian(self):
        if self.drawn == len(self.normals):
            self.normals = self.random.standard_normal(4096).tolist()
            self.drawn = 0
        self.drawn += 1
        return self.normals[self.drawn - 1]

    def step(self, band, code, trim, divide, cp_en, reload):
        """Advance from one reference rising edge to the next."""
        band = _choice(band, "band", range(BANDS))
        code = _choice(code, "code", range(CODES))
        trim = _choice(trim, "trim", range(TRIMS))
        divide = _choice(divide, "divide", DIVIDES)
        params = self.params
        kp = self.kp[band]
        rate = self.table[band][code] * (1 + params.supply_per_v * self.supply) * self.ring_factor
        up = params.icp_up_a[trim] if cp_en else 0.0
        down = params.icp_dn_a[trim] if cp_en else 0.0
        low = HEADROOM_V - params.vref
        high = params.vdd + self.supply - HEADROOM_V - params.vref
        end = self.period + self.shift
        self.shift = 0.0

        # the first cycle starts in lock, an fb edge on the reference edge
        if self.remaining is None:
            self.remaining = max(divide - rate * params.t_div_s, 0.0)
            self.pending = [0.0]

        # reference edge
        if reload:
            self.pending = []
            self.remaining = 1.0
        if self.frequency_noise is not None:
            jump = self.frequency_noise.next() * rate * (1 + kp * self.offset)
            self.remaining = max(self.remaining - jump, 0.0)
        if cp_en:
            self.offset = min(max(self.offset, low), high)
            self._reference_edge(0.0)
        else:
            self.offset = 0.0
            self.up = self.down = False
            self.reset_end = None

        before = self.last_fb
        edges = []
        cycles = 0.0
        time = 0.0
        offset = self.offset
        peak = offset
        while True:
            stop = end
            if self.reset_end is not None:
                stop = min(stop, self.reset_end)
            if self.pending:
                stop = min(stop, self.pending[0])
            current = (up if self.up else 0.0) - (down if self.down else 0.0)
            time, offset, crossed, advance = self._advance(time, stop, offset, current, rate, kp, low, high)
            cycles += advance
            peak = max(peak, offset)

            # divider count complete, fb out after the divider's delay
            if crossed:
                self.remaining = float(divide)
                jitter = self.white_s * self._gaussian() if self.white_s else 0.0
                bisect.insort(self.pending, max(time + params.t_div_s + jitter, time))
                continue

            if self.reset_end is not None and time >= self.reset_end:
                self.up = self.down = False
                self.reset_end = None
            while self.pending and self.pending[0] <= time:
                edge = self.pending.pop(0)
                edges.append(edge)
                if cp_en:
                    self._feedback_edge(edge)
            if time >= end:
                break

        # samplers, on the fb edge nearest the reference edge
        after = edges[0] if edges else None
        if after is not None and (before is None or abs(after) <= abs(before)):
            error = after
        elif before is not None:
            error = before
        else:
            error = math.nan

        last = edges[-1] if edges else before
        self.last_fb = None if last is None else last - end
        self.pending = [edge - end for edge in self.pending]
        if self.reset_end is not None:
            self.reset_end -= end
        self.offset = offset
        return Cycle(
            bb_late=error > -params.offset_s,
            win_early=error < -params.tau_early_s,
            win_late=error > params.tau_late_s,
            fb_edges=edges,
            phase_error_s=error,
            frequency_hz=cycles / end,
            vp=params.vref + offset,
            peak_frequency_hz=rate * (1 + kp * peak),
        )

    # tri-state pfd: an edge during the reset pulse is lost
    def _reference_edge(self, time):
        if self.reset_end is not None:
            return
        self.up = True
        if self.down:
            self.reset_end = time + self.params.t_reset_s

    def _feedback_edge(self, time):
        if self.reset_end is not None:
            return
        self.down = True
        if self.up:
            self.reset_end = time + self.params.t_reset_s

    def _advance(self, time, stop, offset, current, rate, kp, low, high):
        """vp and the ring's phase from time to stop, ending early where the divider's count completes.

        vp relaxes exactly toward vref + current R with the R C2 time constant
        until it meets the pump's rail. Returns (time, offset, crossed, ring cycles).
        """
        tau = self.tau
        target = current * self.params.r_ohm
        cycles = 0.0
        while time < stop:
            piece_end = stop
            level = target
            if target > high:
                if offset >= high:
                    offset = level = high
                else:
                    piece_end = min(stop, time + tau * math.log((offset - target) / (high - target)))
            elif target < low:
                if offset <= low:
                    offset = level = low
                else:
                    piece_end = min(stop, time + tau * math.log((offset - target) / (low - target)))

            length = piece_end - time
            swing = offset - level
            settled = -math.expm1(-length / tau)
            advance = rate * (length * (1 + kp * level) + kp * swing * tau * settled)
            if advance >= self.remaining:
                span = self._crossing(length, offset, level, rate, kp)
                cycles += self.remaining
                self.remaining = 0.0
                return time + span, level + swing * math.exp(-span / tau), True, cycles

            self.remaining -= advance
            cycles += advance
            if piece_end < stop:
                offset = high if target > high else low
            else:
                offset = level + swing * (1 - settled)
            time = piece_end
        return time, offset, False, cycles

    def _crossing(self, length, offset, level, rate, kp):
        """Time within a piece at which the ring's phase advances by the remaining cycles (Newton, bracketed)."""
        tau = self.tau
        swing = offset - level
        lower, upper = 0.0, length
        span = min(max(self.remaining / (rate * (1 + kp * offset)), lower), upper)
        for _ in range(50):
            decay = math.exp(-span / tau)
            value = rate * (span * (1 + kp * level) - kp * swing * tau * math.expm1(-span / tau)) - self.remaining
            if value > 0:
                upper = span
            else:
                lower = span
            slope = rate * (1 + kp * (level + swing * decay))
            following = span - value / slope
            if not lower <= following <= upper:
                following = 0.5 * (lower + upper)
            if abs(following - span) < 1e-22:
                return following
            span = following
        return span


# linear loop

@dataclasses.dataclass(frozen=True)
class LinearLoop:
    """The loop sampled at the reference edges, linearised about lock.

    A pump charge Icp e at a reference edge relaxes through R and C2, and the
    ring integrates it over the windows that end one divider delay before each
    later fb edge, so the proportional path moves fb by gain e times the share
    of the R C2 response in each window. The integral path adds LSB T per code,
    from the edge after its decision on.
    """

    gain: float
    fref: float
    tau_s: float
    t_div_s: float
    integral: float

    def open_loop(self, frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / self.fref)
        return self.paths(z) / (z - 1)

    def paths(self, z):
        period = 1 / self.fref
        decay = math.exp(-period / self.tau_s)
        first = -math.expm1(-(period - self.t_div_s) / self.tau_s)
        later = (1 - decay) * math.exp(self.t_div_s / self.tau_s) * decay / (z - decay)
        proportional = self.gain * (first + later)
        integral = self.integral * ((period - self.t_div_s) + self.t_div_s / z) / (z - 1)
        return proportional + integral

    def closed_loop(self, frequency):
        """Reference to output phase."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def error(self, frequency):
        """Ring phase to output phase, and to the phase error."""
        return 1 / (1 + self.open_loop(frequency))

    def fc(self):
        """Icp R k_p fref / 2 pi (Hz)."""
        return self.gain * self.fref / (2 * math.pi)

    def pole_hz(self):
        return 1 / (2 * math.pi * self.tau_s)

    def crossover(self):
        """Frequency (Hz) where the loop gain is 1."""
        top = 0.5 * self.fref
        if abs(self.open_loop(top)) >= 1:
            raise ValueError("loop gain stays above 1 up to half the reference")
        return optimize.brentq(lambda frequency: math.log(abs(self.open_loop(frequency))),
                               1e3, top, xtol=1e-3, rtol=1e-12)

    def phase_margin(self):
        """Phase margin (degrees) at the crossover."""
        frequency = self.crossover()
        angle = 2 * np.pi * frequency / self.fref
        # 1/(z - 1) lags by 90 degrees and half a period
        phase = np.angle(self.paths(np.exp(1j * angle))) - np.pi / 2 - angle / 2
        return 180 + math.degrees(phase)

    def bandwidth(self):
        """-3 dB frequency (Hz) of the closed-loop reference to output phase transfer."""
        return _bandwidth(lambda frequency: abs(self.closed_loop(frequency)), self.fref)


def _bandwidth(magnitude, fref):
    # the last crossing of -3 dB below half the reference, so that peaking above it counts
    level = 1 / math.sqrt(2)
    grid = np.geomspace(1e3, fref / 2, 2001)
    values = np.array([magnitude(frequency) for frequency in grid])
    if not np.all(np.isfinite(values)):
        raise ValueError("closed-loop transfer is not finite")
    above = np.flatnonzero(values >= level)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("no -3 dB point between 1 kHz and half the reference")
    index = above[-1]
    return optimize.brentq(lambda frequency: magnitude(frequency) - level, grid[index], grid[index + 1],
                           xtol=1e-3, rtol=1e-12)


def trim_of(trim, band):
    """The pump trim at band: trim itself, or band's entry where trim is a table of one a band."""
    if isinstance(trim, (list, tuple)):
        if len(trim) != BANDS:
            raise ValueError(f"trim table of {len(trim)} entries, {BANDS} expected")
        trim = trim[band]
    return _choice(trim, "trim", range(TRIMS))


def linear_loop(params, divide, trim=NOMINAL_TRIM, mode="hold", sigma=DETECTOR_SIGMA, gear=FINEST_GEAR):
    """Linear loop at N = divide in the band that band search keeps.

    trim is one trim or a table of one a band. In tracking the integral path is
    linearised at the detector jitter sigma (s rms) in the given gear (LSB a decision).
    """
    divide = _choice(divide, "divide", DIVIDES)
    band = choose_band(params, divide)
    trim = trim_of(trim, band)
    if params.t_div_s >= 1 / params.fref:
        raise ValueError(f"divider delay {params.t_div_s:g} s is not under a reference period")
    gain = params.icp(trim) * params.r_ohm * params.kp(band)

    if mode == "hold":
        integral = 0.0
    elif mode == "tracking":
        sigma = _number(sigma, "sigma", 0.0, above=True)
        code = lock_code(params, band, divide)
        integral = gear * math.sqrt(2 / math.pi) / sigma * params.lsb(band, code)
    else:
        raise ValueError(f"mode {mode!r} is neither hold nor tracking")
    return LinearLoop(gain=gain, fref=params.fref, tau_s=params.r_ohm * params.c2_f, t_div_s=params.t_div_s,
                      integral=integral)


def worse_bandwidth(values, window=BANDWIDTH_WINDOW):
    """(name, Hz) of the bandwidth nearest to leaving the window, or furthest outside it."""
    low, high = window
    return measure.worst(values, lambda bandwidth: max(low - bandwidth, bandwidth - high))


def worse_margin(values):
    """(name, degrees) of the smaller phase margin."""
    return measure.worst(values, "min")


def loop_figures(params, trim=NOMINAL_TRIM, divides=(8, 16), sigma=DETECTOR_SIGMA):
    """Gain, crossover, bandwidth and phase margin in hold and tracking at each N, and the worse of them."""
    figures = {}
    bandwidths = {}
    margins = {}
    for divide in divides:
        for mode in ("hold", "tracking"):
            loop = linear_loop(params, divide, trim, mode, sigma)
            name = f"{mode}_n{divide}"
            bandwidths[name] = loop.bandwidth()
            margins[name] = loop.phase_margin()
            figures[f"gain_{name}"] = loop.gain
            figures[f"fc_{name}_mhz"] = loop.fc() / 1e6
            figures[f"crossover_{name}_mhz"] = loop.crossover() / 1e6
            figures[f"bandwidth_{name}_mhz"] = bandwidths[name] / 1e6
            figures[f"phase_margin_{name}_deg"] = margins[name]
    name, bandwidth = worse_bandwidth(bandwidths)
    figures["bandwidth_case"] = name
    figures["bandwidth_mhz"] = bandwidth / 1e6
    name, margin = worse_margin(margins)
    figures["phase_margin_case"] = name
    figures["phase_margin_deg"] = margin
    return figures


# step response

def step_response(params, divide=16, trim=NOMINAL_TRIM, step=100e-12, duration=1e-6, fraction=0.0,
                  settle=100):
    """(times, phase errors) at each reference edge after a reference step, in hold without noise.

    The code is frozen at the lock code of the band that band search keeps, and
    the exact lock code lies fraction above it. The first entry is the first
    edge that carries the step.
    """
    locked, band, code = locked_parameters(params, divide, fraction)
    loop = Loop(locked, noise=False)
    for _ in range(settle):
        loop.step(band, code, trim, divide, True, False)
    loop.shift_reference(step)
    loop.step(band, code, trim, divide, True, False)
    count = round(duration * locked.fref)
    errors = np.array([loop.step(band, code, trim, divide, True, False).phase_error_s for _ in range(count)])
    return np.arange(count) / locked.fref, errors


def _response(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} needs at least 2 samples in one dimension")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds nan or inf")
    return values


def step_bandwidth(errors, step, fref):
    """-3 dB frequency (Hz) of the reference to fb transfer, from the phase errors after a step.

    The response must have settled by its last sample.
    """
    errors = _response(errors, "step response")
    step = _number(step, "step")
    if step == 0:
        raise ValueError("step is zero")
    output = step + errors - errors[-1]
    impulse = np.diff(output, prepend=0.0) / step
    index = np.arange(errors.size)

    def magnitude(frequency):
        return abs(np.sum(impulse * np.exp(-2j * np.pi * frequency / fref * index)))

    return _bandwidth(magnitude, fref)


def agreement(model, transistors, step):
    """Largest difference between two step responses sampled at the same edges, as a share of the step."""
    model = _response(model, "model response")
    transistors = _response(transistors, "transistor response")
    if model.size != transistors.size:
        raise ValueError(f"responses of {model.size} and {transistors.size} samples")
    step = _number(step, "step")
    if step == 0:
        raise ValueError("step is zero")
    return float(np.max(np.abs(model - transistors)) / abs(step))
