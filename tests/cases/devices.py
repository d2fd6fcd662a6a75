"""Synthetic device curves and tables with known gm/ID, width and delay."""

import numpy as np

THERMAL = 0.025852
SLOPE = 1.3
THRESHOLD = 0.45
GAIN = 200e-6
LAMBDA = 0.08


def exponential(vgs, i0=1e-15):
    """Weak inversion: gm/ID is 1 / (n Vt) everywhere."""
    return i0 * np.exp(vgs / (SLOPE * THERMAL))


def square_law(vgs, vds=0.9, length=1.0):
    """Strong inversion per um of width: gm/ID is 2 / (VGS - VT), gm/gds is 2 (1 + lambda VDS) / (lambda (VGS - VT))."""
    overdrive = np.asarray(vgs) - THRESHOLD
    return GAIN / length * overdrive**2 * (1 + LAMBDA * vds)


COLUMNS = ("l_um", "vgs_v", "id_a", "id_per_w_a_per_um", "gm_id_per_v", "gm_gds", "ft_hz")


def table(curves):
    """gm/ID table columns from {length: (vgs, ID/W)}."""
    columns = {name: [] for name in COLUMNS}
    for length, (vgs, per_width) in curves.items():
        columns["l_um"].append(np.full(vgs.size, length))
        columns["vgs_v"].append(vgs)
        columns["id_a"].append(2.0 * per_width)
        columns["id_per_w_a_per_um"].append(per_width)
        columns["gm_id_per_v"].append(np.gradient(np.log(per_width), vgs))
        columns["gm_gds"].append(np.full(vgs.size, 50.0 * length))
        columns["ft_hz"].append(np.full(vgs.size, 1e9))
    return {name: np.concatenate(parts) for name, parts in columns.items()}


def square_law_table(lengths=(0.15, 0.5, 2.0), step=1e-3):
    """Square-law device from just above threshold to 1.8 V."""
    vgs = np.arange(THRESHOLD + 0.02, 1.8 + step / 2, step)
    return table({length: (vgs, GAIN / length * (vgs - THRESHOLD) ** 2) for length in lengths})


def leaky_table(length=0.5, floor=1e-10, step=1e-3):
    """Smooth weak-to-strong device with a leakage floor, so gm/ID peaks below threshold."""
    vgs = np.arange(0.0, 1.8 + step / 2, step)
    smooth = np.log1p(np.exp((vgs - THRESHOLD) / (2 * SLOPE * THERMAL))) ** 2
    return table({length: (vgs, GAIN / length * (2 * SLOPE * THERMAL) ** 2 * smooth + floor)})


def square_law_width(current, gm_id, length):
    """Width (um) of the square-law device carrying current at gm_id: ID/W = (GAIN / L) (2 / gm_id)^2."""
    return current / (GAIN / length * (2.0 / gm_id) ** 2)


def power_law_delay_table(currents=(25.0, 50.0, 100.0, 200.0), loads=(5.0, 10.0, 20.0, 40.0)):
    """Delay table whose delay_ps = 2e4 * C_fF^0.8 / I_uA, exact under log-log interpolation."""
    rows = [(current, load) for current in currents for load in loads]
    current = np.array([row[0] for row in rows])
    load = np.array([row[1] for row in rows])
    delay = 2e4 * load**0.8 / current
    return {
        "istarve_ua": current,
        "cload_ff": load,
        "tphl_ps": delay,
        "tplh_ps": delay,
        "delay_ps": delay,
        "ring5_mhz": 1e6 / (10 * delay),
    }


def power_law_delay(current, load):
    """Delay (s) of power_law_delay_table at current (A) and load (F)."""
    return 2e4 * (load * 1e15) ** 0.8 / (current * 1e6) * 1e-12
