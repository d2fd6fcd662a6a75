"""Ring edges of a stand-in oscillator whose frequency follows vp - vref, for the benches' k_p runs."""

import numpy as np


def pwl_points(line):
    """[(time, volts)] of an 'alter @vdvp[pwl] = [ t v t v ... ]' line."""
    numbers = [float(word) for word in line.split("[", 2)[2].split("]")[0].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def stepped_edges(base, kp, points, stop, drift=0.0, start=0.3e-9, step=5e-12):
    """Rising edge times of a ring at base (1 + kp v(t)) (1 + drift t), v(t) the pwl points, the first at start."""
    time = np.arange(start, stop, step)
    times, volts = zip(*points)
    frequency = base * (1 + kp * np.interp(time, times, volts)) * (1 + drift * time)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)])
    return np.interp(np.arange(0, int(phase[-1]) + 1), phase, time)
