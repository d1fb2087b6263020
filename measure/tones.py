# Tone grid and phasors

import math

import numpy as np

GRID = 0.5e9
FIGURE_WINDOW = 2e-9
SETTLE_LIMIT_DB = 0.05
TIME_TOLERANCE = 1e-15


class ToneError(Exception):
    pass


def grid_harmonic(frequency, label):
    harmonic = frequency / GRID
    if not math.isfinite(harmonic) or round(harmonic) < 1 or abs(harmonic - round(harmonic)) > 1e-6:
        raise ToneError(f"{label} {frequency / 1e9:g} GHz is not on the {GRID / 1e9:g} GHz grid")
    return round(harmonic)


def whole_window(tones):
    """Shortest window holding whole periods of every (label, frequency) tone."""
    divisor = 0
    for label, frequency in tones:
        divisor = math.gcd(divisor, grid_harmonic(frequency, label))
    return 1 / (GRID * divisor)


def phasor(time, values, frequency, start, stop):
    """Peak phasor over [start, stop], exact for straight lines between the samples."""
    if start < time[0] - TIME_TOLERANCE or stop > time[-1] + TIME_TOLERANCE or stop <= start:
        raise ToneError(f"window {start:.4g} to {stop:.4g} s lies outside the record")

    # clip to the window
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))

    # integrate each segment in closed form
    omega = 2 * math.pi * frequency
    step = np.diff(t)
    a = 1j * omega * step
    decay = np.exp(-a)
    small = np.abs(a) < 1e-2
    safe = np.where(small, 1.0, a)
    mean = np.where(small, 1 - a / 2 + a**2 / 6 - a**3 / 24 + a**4 / 120, (1 - decay) / safe)
    ramp = np.where(small, 1 / 2 - a / 3 + a**2 / 8 - a**3 / 30 + a**4 / 144,
                    (1 - decay - a * decay) / safe**2)
    segments = step * np.exp(-1j * omega * t[:-1]) * (v[:-1] * (mean - ramp) + v[1:] * ramp)

    return 2 * segments.sum() / (stop - start)
