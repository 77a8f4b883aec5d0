"""The model's large-signal equations (model/mote_quad.va) and their fits to transistor runs.

RF path, x the RF pin voltage near f_rf: y = vlim tanh(u / vlim), u = x + c x^3 + a3s d(x^3)/dt / w_rf,
c = a3c + 1/(3 vlim^2). a3 = |a3| exp(j phase), |a3| = (4/3) / iip3_v^2, a3c and a3s its real and
imaginary parts: the derivative leads by 90 degrees, so near f_rf the third order of y is the complex
a3, whose size alone sets the two-tone intercept (iip3_v) and whose phase is that of the IM3 against
its tones (0: a memoryless expanding cubic, 180: compressing). vlim sets the fifth order and the
limit |y| < vlim. c must not be negative, or u turns back: with a compressive in-phase part vlim
stays at or below 1 / sqrt(3 |a3c|), where c = 0.
LO path: s = tanh(v_lo / lo_width).

One tone of amplitude A at the pin is x = A cos(theta), d/dt = w_rf d/dtheta at f_rf.
"""
import cmath
import math

import numpy as np
from scipy import optimize

PHASES = 512                      # samples of one period in the describing function
LIMIT_GRID = 61                   # log-spaced starting points of the vlim fit


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _phase(phase_deg):
    if not (isinstance(phase_deg, (int, float)) and math.isfinite(phase_deg) and -180 <= phase_deg <= 180):
        raise ValueError(f"the third order's phase is a number of degrees within [-180, 180], not {phase_deg!r}")
    return math.radians(phase_deg)


def third_order(iip3_v, phase_deg):
    """The complex a3 of y = x + a3 x^3 near f_rf: a two-tone input intercept of iip3_v per tone, its IM3
    at phase_deg against the tones (0 expands the gain, 180 compresses)."""
    return 4 / 3 / _positive("iip3_v", iip3_v) ** 2 * cmath.exp(1j * _phase(phase_deg))


def inner_cubic(iip3_v, phase_deg, vlim):
    """c of u = x + c x^3 + ..., so that y's in-phase third order is Re a3; ValueError if c < 0."""
    a3 = third_order(iip3_v, phase_deg)
    c = a3.real + 1 / (3 * _positive("vlim", vlim) ** 2)
    if c < -1e-12 * abs(a3):
        raise ValueError(f"vlim {vlim:.4g} V exceeds 1/sqrt(3 |Re a3|) = {1 / math.sqrt(3 * abs(a3.real)):.4g} V "
                         "with a compressive in-phase third order")
    return max(c, 0.0)


def compressor(x, iip3_v, phase_deg, vlim, dx3=None):
    """The model's RF nonlinearity y(x); dx3 is d(x^3)/dt / w_rf at the same samples (0 if not given,
    a memoryless drive)."""
    x = np.asarray(x, dtype=float)
    c = inner_cubic(iip3_v, phase_deg, vlim)
    quadrature = 0.0 if dx3 is None else third_order(iip3_v, phase_deg).imag * np.asarray(dx3, dtype=float)
    return vlim * np.tanh((x + c * x ** 3 + quadrature) / vlim)


def fundamental(amplitude, iip3_v, phase_deg, vlim):
    """The complex fundamental of y for one tone x = amplitude cos(theta) at f_rf, over amplitude."""
    _positive("amplitude", amplitude)
    theta = 2 * math.pi * np.arange(PHASES) / PHASES
    x = amplitude * np.cos(theta)
    dx3 = -3 * amplitude ** 3 * np.cos(theta) ** 2 * np.sin(theta)      # d(x^3)/dtheta
    y = compressor(x, iip3_v, phase_deg, vlim, dx3)
    return complex(2 * np.mean(y * np.exp(-1j * theta))) / amplitude


def gain_change_db(amplitude, iip3_v, phase_deg, vlim):
    """The fundamental's size for one tone of this amplitude at x, over its small-signal value, in dB."""
    value = abs(fundamental(amplitude, iip3_v, phase_deg, vlim))
    if value <= 0:
        raise ValueError(f"no fundamental at {amplitude:g} V")
    return 20 * math.log10(value)


def fit_limit(amplitudes, changes_db, iip3_v, phase_deg):
    """vlim that fits the gain changes (dB against small signal) at the pin amplitudes best, in the
    least-squares sense, with the third order held at iip3_v and phase_deg: (vlim, rms error in dB).

    The search runs over w = 1/(3 vlim^2) from the smallest value that keeps c >= 0 (0 when the
    in-phase third order expands: no limit) to w = 1000 |a3|, far into compression."""
    amplitudes, changes = [_positive("amplitude", a) for a in amplitudes], list(changes_db)
    if len(amplitudes) != len(changes) or len(amplitudes) < 2:
        raise ValueError("the fit needs two or more levels, each with its gain change")
    if not all(math.isfinite(value) for value in changes):
        raise ValueError(f"a gain change is not finite: {changes}")
    a3 = third_order(iip3_v, phase_deg)
    size = abs(a3)
    lowest = max(-a3.real, 0.0)

    def vlim_of(w):
        return math.inf if w <= 0 else 1 / math.sqrt(3 * w)

    def model(a, w):
        if w > 0:
            return gain_change_db(a, iip3_v, phase_deg, vlim_of(w))
        # no limit: the cubic alone, y's fundamental 1 + (3/4) a3 A^2 with the complex a3
        return 20 * math.log10(abs(1 + 0.75 * a3 * a ** 2))

    def rms(w):
        return math.sqrt(sum((model(a, w) - c) ** 2 for a, c in zip(amplitudes, changes)) / len(changes))

    grid = lowest + size * np.concatenate(([0.0], np.logspace(-3, 3, LIMIT_GRID - 1)))
    errors = [rms(w) for w in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    if high > low:
        found = optimize.minimize_scalar(rms, bounds=(low, high), method="bounded", options={"xatol": 1e-9 * size})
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
