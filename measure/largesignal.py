"""The model's large-signal equations (model/mote_quad.va) and their fits to transistor runs.

RF path, x the RF pin voltage: y = vlim tanh(u / vlim), u = x + c x^3, c = a3 + 1/(3 vlim^2),
a3 = sign (4/3) / iip3_v^2. The series of y is x + a3 x^3 - (a3 / vlim^2 + 1 / (5 vlim^4)) x^5 + ...,
so the third order alone sets the two-tone intercept (iip3_v) and its sign, and vlim sets the
fifth order and the limit |y| < vlim. c must not be negative, or u turns back: with a compressive
third order vlim stays at or below iip3_v / 2, where the model is the plain tanh.
LO path: s = tanh(v_lo / lo_width).
"""
import math

import numpy as np
from scipy import optimize

PHASES = 512                      # samples of one period in the describing function
LIMIT_GRID = 61                   # log-spaced starting points of the vlim fit


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _sign(sign):
    if sign not in (-1, 1):
        raise ValueError(f"the third order's sign is +1 or -1, not {sign!r}")
    return sign


def third_order(iip3_v, sign):
    """a3 of y = x + a3 x^3: a two-tone input intercept of iip3_v per tone, expanding (+1) or compressing (-1)."""
    return _sign(sign) * 4 / 3 / _positive("iip3_v", iip3_v) ** 2


def inner_cubic(iip3_v, sign, vlim):
    """c of u = x + c x^3 inside the limit, so that y's third order is a3; ValueError if c < 0."""
    c = third_order(iip3_v, sign) + 1 / (3 * _positive("vlim", vlim) ** 2)
    if c < -1e-12 * abs(third_order(iip3_v, sign)):
        raise ValueError(f"vlim {vlim:.4g} V exceeds iip3_v/2 = {iip3_v / 2:.4g} V with a compressive third order")
    return max(c, 0.0)


def compressor(x, iip3_v, sign, vlim):
    """The model's RF nonlinearity y(x)."""
    x = np.asarray(x, dtype=float)
    c = inner_cubic(iip3_v, sign, vlim)
    return vlim * np.tanh((x + c * x ** 3) / vlim)


def gain_change_db(amplitude, iip3_v, sign, vlim):
    """The fundamental of y for one tone of this amplitude at x, over its small-signal value, in dB."""
    _positive("amplitude", amplitude)
    theta = 2 * math.pi * np.arange(PHASES) / PHASES
    y = compressor(amplitude * np.cos(theta), iip3_v, sign, vlim)
    fundamental = 2 * float(np.mean(y * np.cos(theta)))
    if fundamental <= 0:
        raise ValueError(f"no fundamental at {amplitude:g} V")
    return 20 * math.log10(fundamental / amplitude)


def fit_limit(amplitudes, changes_db, iip3_v, sign):
    """vlim that fits the gain changes (dB against small signal) at the pin amplitudes best, in the
    least-squares sense, with the third order held at sign and iip3_v: (vlim, rms error in dB).

    The search runs over w = 1/(3 vlim^2) from the smallest value that keeps c >= 0 (0 when the third
    order expands: no limit) to w = 1000 a3, far into compression."""
    amplitudes, changes = [_positive("amplitude", a) for a in amplitudes], list(changes_db)
    if len(amplitudes) != len(changes) or len(amplitudes) < 2:
        raise ValueError("the fit needs two or more levels, each with its gain change")
    if not all(math.isfinite(value) for value in changes):
        raise ValueError(f"a gain change is not finite: {changes}")
    a3 = abs(third_order(iip3_v, sign))
    lowest = a3 if sign < 0 else 0.0

    def vlim_of(w):
        return math.inf if w <= 0 else 1 / math.sqrt(3 * w)

    def rms(w):
        vlim = vlim_of(w)
        if math.isinf(vlim):
            model = [20 * math.log10(1 + 0.75 * third_order(iip3_v, sign) * a ** 2) if 1 + 0.75 * third_order(iip3_v, sign) * a ** 2 > 0 else -300.0
                     for a in amplitudes]
        else:
            model = [gain_change_db(a, iip3_v, sign, vlim) for a in amplitudes]
        return math.sqrt(sum((m - c) ** 2 for m, c in zip(model, changes)) / len(changes))

    grid = lowest + a3 * np.concatenate(([0.0], np.logspace(-3, 3, LIMIT_GRID - 1)))
    errors = [rms(w) for w in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    if high > low:
        found = optimize.minimize_scalar(rms, bounds=(low, high), method="bounded", options={"xatol": 1e-9 * a3})
        w = found.x if found.fun <= errors[best] else grid[best]
    else:
        w = grid[best]
    return vlim_of(w), rms(w)


def lo_waveform(t, amplitude, f_lo, edge):
    """The differential LO of benches/board.sp lo_src at the model's open LO pins: a trapezoid of
    +-amplitude with linear edges of length edge centred on the crossings at 0 and half a period."""
    _positive("amplitude", amplitude)
    _positive("edge", edge)
    period = 1 / _positive("f_lo", f_lo)
    phase = np.mod(np.asarray(t, dtype=float), period)
    distance = np.where(phase < period / 2, np.minimum(phase, period / 2 - phase), -np.minimum(phase - period / 2, period - phase))
    return amplitude * np.clip(distance / (edge / 2), -1.0, 1.0)


def switching_fundamental(amplitude, width, f_lo, edge, samples=20000):
    """Fundamental amplitude of s = tanh(v_lo / width) for that LO, relative to a unit square's 4/pi."""
    _positive("width", width)
    period = 1 / f_lo
    t = (np.arange(samples) + 0.5) * period / samples
    s = np.tanh(lo_waveform(t, amplitude, f_lo, edge) / width)
    return abs(2 * np.mean(s * np.exp(-2j * math.pi * t / period))) / (4 / math.pi)


def fit_lo_width(drop_db, nominal, reduced, f_lo, edge):
    """lo_width at which the switching fundamental at the reduced LO amplitude lies drop_db (< 0)
    below that at the nominal amplitude."""
    _positive("nominal amplitude", nominal)
    _positive("reduced amplitude", reduced)
    if reduced >= nominal:
        raise ValueError("the reduced LO must be smaller than the nominal")
    if not (math.isfinite(drop_db) and drop_db < 0):
        raise ValueError(f"the gain must fall at the reduced LO, not move by {drop_db} dB")

    def error(log_width):
        width = math.exp(log_width)
        return 20 * math.log10(switching_fundamental(reduced, width, f_lo, edge) / switching_fundamental(nominal, width, f_lo, edge)) - drop_db

    low, high = math.log(1e-4 * reduced), math.log(100 * nominal)
    if error(low) * error(high) > 0:
        raise ValueError(f"no lo_width gives a drop of {drop_db:.3f} dB")
    return math.exp(optimize.brentq(error, low, high, xtol=1e-10))


def switching_loss_db(amplitude, width, f_lo, edge):
    """The switching fundamental against an ideal square's, in dB (0 for an instant sign)."""
    return 20 * math.log10(switching_fundamental(amplitude, width, f_lo, edge))
