"""Behavioural oscillator and divider for the settling run, fitted to the transistor ring and divider."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brefab import measure, netlist, raw
from brefab.pins import fb_tap

ROOT = Path(__file__).resolve().parent.parent

# the fb drive is a smooth ramp about 2 ns wide, so that a time step of a few hundred ps still
# places the first inverter's switching within a few ps; the inverter then sharpens it
SHARPNESS = 3
SOURCE_OHMS = 1000
# the phase is carried on a line of this impedance, which keeps its current small at thousands of volts
LINE_OHMS = 1e6


@dataclass
class Behaviour:
    """What the behavioural oscillator and divider take from the tuning runs."""
    band: int
    coefficients: tuple
    scale: float
    divider_delay: float
    line_delay: float
    start_cycles: float


def metered(ring, keep_all=True):
    """Lines of the ring with each diode-connected device's source current on a meter (vsense_p on
    the ictl diode, vsense_n on a diode of the other type), and whether the second meter exists.

    With keep_all false only the control input is kept: the diodes and the copies that feed them
    as they are, every other device with its gate on a control net as gate load alone (drain tied
    to source), and wire capacitors on control nets.
    """
    devices = netlist.mosfets(ring)
    diodes = {drain: model for _, _, drain, gate, _, _, model in devices if drain == gate}
    if "ictl" not in diodes:
        raise netlist.NetlistError("the ring has no diode-connected device on ictl")
    kind = {net: model.split("__")[1][:4] for net, model in diodes.items()}
    others = [net for net in diodes if net != "ictl" and kind[net] != kind["ictl"]]
    if len(others) > 1 or sum(drain == gate == "ictl" for _, _, drain, gate, _, _, _ in devices) > 1:
        raise netlist.NetlistError("the ring's control input has more diodes than one of each type")
    meters = {"ictl": "p", **{net: "n" for net in others}}
    control = {"ictl", *diodes}
    lines = []
    mosfet_lines = {index: (drain, gate, source, model) for index, _, drain, gate, source, _, model in devices}
    for index, line in enumerate(ring.lines):
        words = line.split()
        if index in mosfet_lines:
            drain, gate, source, model = mosfet_lines[index]
            if drain == gate and drain in meters:
                side = meters[drain]
                words[3] = f"{source}_meter_{side}"
                pair = (source, words[3]) if model.startswith("sky130_fd_pr__pfet") else (words[3], source)
                lines.append(f"vsense_{side} {pair[0]} {pair[1]} 0")
            elif not keep_all:
                if drain in control and gate in control:
                    pass
                elif gate in control:
                    words[1] = source
                else:
                    continue
        elif not keep_all:
            capacitor = words[0].lower().startswith("c") and len(words) >= 4
            if not (capacitor and (words[1] in control or words[2] in control)):
                continue
            # an extracted coupling to a stage node loads the control net; the stage node is gone, so
            # its side goes to vss
            for position in (1, 2):
                if words[position] not in control and words[position] not in ring.ports:
                    words[position] = "vss"
        lines.append(" ".join(words))
    return lines, bool(others)


def metered_ring(ring):
    """The whole ring, renamed ring_metered, with its diode currents on meters."""
    lines, _ = metered(ring)
    body = "\n".join(lines)
    return f".subckt ring_metered {' '.join(ring.ports)}\n{body}\n.ends\n"


def effective(current_p, current_n):
    """Harmonic mean of the two starving currents, which sets the ring's period."""
    return 2 * current_p * current_n / (current_p + current_n)


def ring_model(ring, behaviour):
    """The ring's control input on kit devices, and its frequency (GHz as volts on frequency)
    from the fitted curve of the effective control current; osc stays low."""
    ports = " ".join(ring.ports)
    lines, both = metered(ring, keep_all=False)
    polynomial = " + ".join(f"({value:.9e})*pow(v(effective), {power})" for power, value in
                            enumerate(reversed(behaviour.coefficients)))
    if both:
        current = [
            f"fsense_n vss current_n vsense_n {1e-3 / behaviour.scale:.9e}",
            "rcurrent_n current_n vss 1k",
            "beffective effective vss v = 2*v(current)*v(current_n)/(v(current) + v(current_n) + 1e-9)",
        ]
    else:
        current = ["beffective effective vss v = v(current)"]
    lines = [
        f".subckt ring_behavioural {ports} frequency",
        *lines,
        f"fsense vss current vsense_p {1e-3 / behaviour.scale:.9e}",
        "rcurrent current vss 1k",
        *current,
        f"bfrequency frequency vss v = (v(en, vss) > 0.5*v(vdd, vss)) * ({polynomial}) * 1e-9",
        "rosc osc vss 10k",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def divider_model(divider, behaviour):
    """A divider that counts the integrated phase of the behavioural oscillator.

    The phase (ring cycles, as volts on a 1 pF capacitor) is held at -start_cycles while reload is
    high. A line delays it by line_delay, and fb rises where the delayed phase passes a multiple
    of N, through a source impedance and two kit inverters.
    """
    ports = " ".join(divider.ports)
    modulus = ("((v(ext, vss) > 0.5*v(vdd, vss)) ? 8 : 16) + (v(p0, vss) > 0.5*v(vdd, vss)) "
               "+ 2*(v(p1, vss) > 0.5*v(vdd, vss)) + 4*(v(p2, vss) > 0.5*v(vdd, vss)) "
               "+ 8*(v(p3, vss) > 0.5*v(vdd, vss))")
    lines = [
        f".subckt divider_behavioural {ports} frequency",
        "* phase in ring cycles",
        "bphase vss phase i = (time > 0) * v(frequency, vss) * 1e-3 * (v(reload, vss) < 0.5*v(vdd, vss))",
        "cphase phase vss 1p",
        "shold phase start reload_level vss hold_switch",
        "breload reload_level vss v = v(reload, vss) / v(vdd, vss)",
        f"vstart start vss {-behaviour.start_cycles:.6f}",
        ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12",
        "* divider delay",
        "bline line_in vss v = 2*v(phase, vss)",
        f"rline_in line_in line_a {LINE_OHMS:g}",
        f"tdelay line_a vss line_b vss z0={LINE_OHMS:g} td={behaviour.line_delay:.6e}",
        f"rline_out line_b vss {LINE_OHMS:g}",
        "* count and output",
        f"bmodulus modulus vss v = {modulus}",
        f"bcount count vss v = 0.5*v(vdd, vss) * (1 + tanh({SHARPNESS} * sin(2*pi*v(line_b, vss)/v(modulus, vss))))",
        f"rsource count fb_in {SOURCE_OHMS}",
        "xsharpen fb_in vss vss vdd vdd fb_n sky130_fd_sc_hd__inv_1",
        "xdrive fb_n vss vss vdd vdd fb sky130_fd_sc_hd__inv_1",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def settling_pll(pll_text, cells_text, behaviour):
    """The pll with the ring and divider instances replaced by their behavioural models."""
    top = netlist.subcircuit(pll_text, "pll")
    ring = netlist.subcircuit(cells_text, "ring")
    divider = netlist.subcircuit((ROOT / "analog" / "divider.sp").read_text(), "divider")
    ring_line, ring_nets = netlist.instance_of(top, "ring")
    divider_line, divider_nets = netlist.instance_of(top, "divider")
    top.lines[ring_line] = f"xring {' '.join(ring_nets)} ring_frequency ring_behavioural"
    top.lines[divider_line] = f"xdivider {' '.join(divider_nets)} ring_frequency divider_behavioural"
    return ring_model(ring, behaviour) + divider_model(divider, behaviour) + top.text("pll_settling")


def model_delay_deck(includes, models_text, behaviour, vdd, frequency):
    """The behavioural divider at a fixed frequency, its fb loaded by a pfd and a bbpd, to time
    its own path from the phase to fb."""
    return "\n".join([
        "brefab behavioural divider delay",
        *[f".include {path}" for path in includes],
        models_text,
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vfrequency frequency 0 {frequency * 1e-9:.9f}",
        "xbias en ngm nflat pflat ncas pcas vref vdd 0 bias",
        "xdivider osc 0 0 0 0 0 0 fb vdd 0 frequency divider_behavioural",
        "xpfd 0 fb up upb dn dnb vdd 0 pfd",
        "xbbpd 0 fb vdd 0 bb_late win_early win_late nflat pflat vdd 0 bbpd",
        fb_tap("fb"),
        ".control",
        "set num_threads=1",
        "tran 5p 45n 0 50p",
        "write model_delay.raw v(fb) v(xdivider.line_b)",
        "rusage",
        ".endc",
        ".end",
        "",
    ])


def model_delay(path, vdd, modulus=16):
    """Mean delay from the delayed phase passing a multiple of the modulus to fb at half vdd."""
    plot = raw.read_last(path)
    t = plot["time"]
    phase = plot["v(xdivider.line_b)"]
    fb = measure.edges(t, plot["v(fb)"], vdd / 2)
    marks = []
    for count in range(1, int(phase.max() // modulus) + 1):
        crossing = measure.crossings(t, phase, count * modulus)
        if crossing.size:
            marks.append(crossing[0])
    if not marks:
        raise measure.MeasureError(f"{path}: the phase never reached {modulus}")
    delays = []
    for mark in marks:
        after = fb[fb > mark]
        if after.size:
            delays.append(after[0] - mark)
    if not delays:
        raise measure.MeasureError(f"{path}: no fb edge after the phase passed {modulus}")
    return float(np.mean(delays))


def behaviour_from(tuning):
    """Model settings with the line delay still at zero, from the ring tuning."""
    coefficients, scale = tuning.fit
    start = tuning.first_fb_cycles
    if not 0 < start < 8:
        raise measure.MeasureError(f"the first fb edge after reload comes {start:g} ring cycles before "
                                   "the divider's delay")
    return Behaviour(tuning.band, coefficients, scale, tuning.divider_delay, 0.0, start)


def fb_timing_spread(t, phase, fb_edges, modulus=16):
    """Spread (max - min, s) of the delay from each multiple of the modulus in the delayed phase to
    the fb edge after it; a numerical check of the behavioural divider in a long run."""
    delays = []
    for count in range(1, int(np.max(phase) // modulus) + 1):
        crossing = measure.crossings(t, phase, count * modulus)
        if crossing.size:
            after = fb_edges[fb_edges > crossing[0]]
            if after.size and after[0] - crossing[0] < 2e-9:
                delays.append(after[0] - crossing[0])
    if len(delays) < 2:
        return math.nan
    return float(np.max(delays) - np.min(delays))
