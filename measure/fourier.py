import math

import numpy as np


def _samples(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError(f"time and value arrays differ in shape: {t.shape} and {y.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("the waveform holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time steps backwards")
    return t, y


def whole_periods(t_start, t_stop, frequency, tolerance=1e-6):
    """Number of periods of frequency between t_start and t_stop; ValueError unless it is whole."""
    for name, value in (("t_start", t_start), ("t_stop", t_stop), ("frequency", frequency)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {value}")
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, not {frequency}")
    if t_stop <= t_start:
        raise ValueError(f"empty window {t_start} to {t_stop}")
    cycles = (t_stop - t_start) * frequency
    count = round(cycles)
    if count < 1 or abs(cycles - count) > tolerance:
        raise ValueError(f"the window {t_start:g} to {t_stop:g} s holds {cycles:.6f} periods of {frequency:g} Hz, not a whole number")
    return count


def window(t, y, t_start, t_stop):
    """The samples inside [t_start, t_stop], with both edges interpolated in."""
    t, y = _samples(t, y)
    slack = 1e-6 * abs(t_stop - t_start)
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"the window {t_start:g} to {t_stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    if t_stop <= t_start:
        raise ValueError(f"empty window {t_start} to {t_stop}")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    yw = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return tw, yw


def phasor(t, y, frequency, t_start, t_stop):
    """Complex amplitude of y at frequency over whole periods, by the trapezoid rule on the
    simulator's own time steps. y = A cos(2 pi f t + phi) gives A exp(j phi), phase referred to t = 0."""
    whole_periods(t_start, t_stop, frequency)
    tw, yw = window(t, y, t_start, t_stop)
    kernel = yw * np.exp(-2j * np.pi * frequency * tw)
    return complex(2.0 * np.trapezoid(kernel, tw) / (t_stop - t_start))


def mean(t, y, t_start, t_stop):
    """Time average of y over [t_start, t_stop]."""
    tw, yw = window(t, y, t_start, t_stop)
    return float(np.trapezoid(yw, tw) / (t_stop - t_start))


def window_drift(t, y, t_start, t_stop):
    """Mean over [t_start, t_stop] less the mean over the window of equal length just before it."""
    length = t_stop - t_start
    return mean(t, y, t_start, t_stop) - mean(t, y, t_start - length, t_start)


def available_amplitude(power_dbm, resistance=50.0):
    """Peak voltage that a source of this available power delivers into a matched load (half its EMF)."""
    if not (math.isfinite(power_dbm) and resistance > 0):
        raise ValueError(f"bad source: {power_dbm} dBm, {resistance} ohm")
    return math.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))


def gain_db(if_amplitude, reference_amplitude):
    """20 log of an IF amplitude over a reference amplitude, both peak volts."""
    for name, value in (("IF amplitude", if_amplitude), ("reference amplitude", reference_amplitude)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} must be a positive number, not {value}")
    return 20.0 * math.log10(if_amplitude / reference_amplitude)


def if_gain_db(t, v_pos, v_neg, frequency, t_start, t_stop, emf_amplitude):
    """Conversion gain: differential IF amplitude over the available amplitude (half the source EMF)."""
    difference = np.asarray(v_pos, dtype=float) - np.asarray(v_neg, dtype=float)
    amplitude = abs(phasor(t, difference, frequency, t_start, t_stop))
    return gain_db(amplitude, emf_amplitude / 2.0)
