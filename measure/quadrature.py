"""The quadrature arithmetic shared by the variant's benches: gain and phase error of two IF
phasors and the image rejection of their ideal combination.

Sign convention: the tone sits above the LO and Q's LO lags I's by 90 deg, so the Q path's IF
leads the I path's by 90 deg. phase_error_deg = phase(Q) - phase(I) - 90 deg, wrapped into
(-180, 180]. The ideal combination that keeps the channel above the LO is I + (Q delayed by a
quarter IF period), as phasors Y = P_I - j P_Q; a tone below the LO (the image) cancels in it.
"""
import math

import numpy as np


def wrap_deg(angle):
    """An angle in degrees wrapped into (-180, 180]."""
    if not math.isfinite(angle):
        raise ValueError(f"not a finite angle: {angle}")
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def gain_error_db(amplitude_i, amplitude_q):
    """20 log(A_Q / A_I)."""
    for name, value in (("I", amplitude_i), ("Q", amplitude_q)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} amplitude must be a positive number, not {value}")
    return 20.0 * math.log10(amplitude_q / amplitude_i)


def phase_error_deg(phasor_i, phasor_q):
    """Phase of Q less phase of I less 90 deg, wrapped into (-180, 180]."""
    if phasor_i == 0 or phasor_q == 0:
        raise ValueError("a path with no IF has no phase")
    return wrap_deg(math.degrees(np.angle(phasor_q) - np.angle(phasor_i)) - 90.0)


def image_rejection_db(gain_ratio, phase_error):
    """Ideal I/Q combination: IRR = (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2), in dB; g the
    amplitude ratio A_Q/A_I, e the phase error in degrees."""
    if not (math.isfinite(gain_ratio) and gain_ratio > 0 and math.isfinite(phase_error)):
        raise ValueError(f"bad gain ratio {gain_ratio} or phase error {phase_error}")
    c = math.cos(math.radians(phase_error))
    wanted = 1.0 + 2.0 * gain_ratio * c + gain_ratio ** 2
    image = 1.0 - 2.0 * gain_ratio * c + gain_ratio ** 2
    if wanted <= 0 or image <= 0:
        raise ValueError(f"perfect cancellation: g {gain_ratio}, e {phase_error} deg")
    return 10.0 * math.log10(wanted / image)


def quadrature(phasor_i, phasor_q):
    """gain error (dB), phase error (deg) and image rejection (dB) of two IF phasors."""
    error_db = gain_error_db(abs(phasor_i), abs(phasor_q))
    error_deg = phase_error_deg(phasor_i, phasor_q)
    return error_db, error_deg, image_rejection_db(abs(phasor_q) / abs(phasor_i), error_deg)


def combine(phasor_i, phasor_q):
    """The ideal combination that keeps the channel above the LO: P_I - j P_Q."""
    return complex(phasor_i) - 1j * complex(phasor_q)
