"""A resistor and capacitor deck with analytic answers, for the raw reader tests."""

import numpy as np

RESISTANCE = 1e3
CAPACITANCE = 1e-9
SHUNT = 2e3
TAU = RESISTANCE * CAPACITANCE


def deck(ascii):
    """Deck text writing an operating point, a transient and an ac plot; ascii picks the raw format."""
    filetype = "set filetype=ascii" if ascii else "set filetype=binary"
    return f"""rc known answers
v1 in 0 dc 1 pulse(0 1 0 1p 1p 1 2) ac 1
r1 in out {RESISTANCE:g}
c1 out 0 {CAPACITANCE:g}
r2 in 0 {SHUNT:g}
.op
.tran 10n 5u
.ac dec 5 1k 1meg
.control
set num_threads=1
{filetype}
.endc
.end
"""


def step_response(times):
    """v(out) after a 1 V step at t = 0."""
    return 1.0 - np.exp(-times / TAU)


def source_current(times):
    """i(v1) during the step; ngspice counts current into the source's positive node."""
    return -(1.0 / SHUNT + (1.0 - step_response(times)) / RESISTANCE)


def transfer(frequencies):
    """v(out) / v(in) of the low-pass."""
    return 1.0 / (1.0 + 2j * np.pi * frequencies * TAU)


OPERATING_POINT = {"v(in)": 1.0, "v(out)": 1.0, "i(v1)": -1.0 / SHUNT}
