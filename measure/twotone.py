"""Two-tone figures, the cascade of two blocks cut at one current, and the model's parameters.

Amplitudes are peak values. A block's input intercept is the input amplitude per tone at which
the extrapolated fundamental and third-order products meet: A_in sqrt(fundamental / IM3).
"""
import cmath
import math

from . import fourier

BOLTZMANN = 1.380649e-23
T0 = 290.0


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def products(f1, f2):
    """The two third-order products of tones f1 < f2: (2 f1 - f2, 2 f2 - f1)."""
    _positive("f1", f1)
    _positive("f2", f2)
    if f2 <= f1:
        raise ValueError(f"the tones must rise: {f1:g} then {f2:g} Hz")
    return 2 * f1 - f2, 2 * f2 - f1


def tone_amplitudes(t, y, frequencies, t_start, t_stop):
    """{frequency: peak amplitude} by projection over the window, which must hold whole periods of each."""
    return {f: abs(fourier.phasor(t, y, f, t_start, t_stop)) for f in frequencies}


def two_tone(t, y, tones, im3, t_start, t_stop, response=None):
    """Fundamentals and third-order products of a two-tone record.

    tones: the two output frequencies of the fundamentals; im3: the output frequencies of
    (2 f1 - f2, 2 f2 - f1); response: the magnitude of a known filter that the record went through,
    a function of frequency, divided out of each amplitude. Returns the mean fundamental, each
    product and their ratios."""
    amplitudes = tone_amplitudes(t, y, (*tones, *im3), t_start, t_stop)
    if response is not None:
        amplitudes = {f: value / _positive(f"the response at {f:g} Hz", response(f)) for f, value in amplitudes.items()}
    fundamental = (amplitudes[tones[0]] + amplitudes[tones[1]]) / 2
    if fundamental <= 0:
        raise ValueError("the record holds no fundamental")
    low, high = amplitudes[im3[0]], amplitudes[im3[1]]
    if low <= 0 or high <= 0:
        raise ValueError("a third-order product is exactly zero: the record is not a two-tone response")
    return {"fundamental": fundamental, "im3_low": low, "im3_high": high,
            "ratio_low": low / fundamental, "ratio_high": high / fundamental}


def im3_phases_deg(t, y, tones, im3, t_start, t_stop, response=None):
    """The phase of each third-order product against that of a memoryless expanding cubic, in
    degrees within (-180, 180]: about 0 where the third order expands the gain, about 180 where it
    compresses. For y = a1 x + a3 x^3 the lower product is (3/4) a3 A^3 at phase 2 p1 - p2, so
    P_low conj(F1)^2 F2 / |...| is the sign of a3 / a1; likewise P_high conj(F2)^2 F1. response: a
    known complex filter (a function of frequency) that the record went through, divided out."""
    def phasor(f):
        value = fourier.phasor(t, y, f, t_start, t_stop)
        return value / response(f) if response is not None else value
    f1, f2 = phasor(tones[0]), phasor(tones[1])
    low, high = phasor(im3[0]), phasor(im3[1])
    if min(abs(f1), abs(f2), abs(low), abs(high)) <= 0:
        raise ValueError("a tone or product is exactly zero: the record is not a two-tone response")
    return (math.degrees(cmath.phase(low * f1.conjugate() ** 2 * f2)),
            math.degrees(cmath.phase(high * f2.conjugate() ** 2 * f1)))


def intercept(input_amplitude, fundamental, im3):
    """Input intercept amplitude from one two-tone level: A_in sqrt(fundamental / IM3)."""
    _positive("input amplitude", input_amplitude)
    _positive("fundamental", fundamental)
    _positive("IM3", im3)
    return input_amplitude * math.sqrt(fundamental / im3)


def im3_slope(input_low, im3_low, input_high, im3_high):
    """dB of IM3 per dB of input between two levels (3 for a third-order product)."""
    for name, value in (("low input", input_low), ("low IM3", im3_low), ("high input", input_high), ("high IM3", im3_high)):
        _positive(name, value)
    if input_high == input_low:
        raise ValueError("the two levels are equal")
    return math.log10(im3_high / im3_low) / math.log10(input_high / input_low)


def change_db(before, after):
    """20 log(after / before): how far an amplitude moved, in dB."""
    return 20 * math.log10(_positive("after", after) / _positive("before", before))


def cascade_intercept(a_first, transfer_first, i_second):
    """Input intercept of two blocks in cascade, referred to the first block's input.

    a_first: the first block's input intercept (V); transfer_first: its small-signal gain to the
    cut variable (A/V); i_second: the second block's intercept at the cut variable (A). The IM3
    of both adds in phase (the worst case): 1/A^2 = 1/a_first^2 + (transfer_first/i_second)^2."""
    for name, value in (("first intercept", a_first), ("first transfer", transfer_first), ("second intercept", i_second)):
        _positive(name, value)
    return 1 / math.sqrt(1 / a_first ** 2 + (transfer_first / i_second) ** 2)


def cascade_phase_deg(a_first, transfer_first, i_second, phase_first_deg, phase_second_deg):
    """The phase of the cascade's IM3 against its tones, in degrees, each block's IM3 ratio taken
    with its own phase (im3_phases_deg): that of exp(j p1) / a_first^2 + exp(j p2) (transfer_first /
    i_second)^2. cascade_intercept adds the magnitudes of the same two terms, the worst case."""
    for name, value in (("first intercept", a_first), ("first transfer", transfer_first), ("second intercept", i_second)):
        _positive(name, value)
    for phase in (phase_first_deg, phase_second_deg):
        if not math.isfinite(phase):
            raise ValueError(f"not a phase: {phase}")
    total = (cmath.exp(1j * math.radians(phase_first_deg)) / a_first ** 2
             + cmath.exp(1j * math.radians(phase_second_deg)) * (transfer_first / i_second) ** 2)
    return math.degrees(cmath.phase(total))


def phase_sign(phase_deg):
    """+1 for an IM3 phase within 90 degrees of 0 (the third order expands the gain), -1 within 90
    degrees of 180 (it compresses); a phase within 1 degree of +-90 says neither and fails."""
    if not math.isfinite(phase_deg):
        raise ValueError(f"not a phase: {phase_deg}")
    cosine = math.cos(math.radians(phase_deg))
    if abs(cosine) < math.sin(math.radians(1.0)):
        raise ValueError(f"an IM3 phase of {phase_deg:.2f} degrees neither expands nor compresses")
    return 1 if cosine > 0 else -1


def available_dbm(amplitude, resistance=50.0):
    """Available power of a source whose available amplitude (half the EMF) is amplitude, in dBm."""
    _positive("amplitude", amplitude)
    return 10 * math.log10(amplitude ** 2 / (2 * _positive("resistance", resistance)) / 1e-3)


def load_impedance(frequency, resistance, capacitance):
    """One side of the IF load: resistance parallel to capacitance."""
    return resistance / complex(1, 2 * math.pi * frequency * resistance * capacitance)


def open_gain(loaded_gain, rout, z_load):
    """Gain into an open output from the gain into z_load per side, for a source resistance rout per side."""
    _positive("loaded gain", loaded_gain)
    _positive("rout", rout)
    if not (isinstance(z_load, complex) or isinstance(z_load, (int, float))) or abs(z_load) == 0:
        raise ValueError(f"bad load impedance {z_load!r}")
    return loaded_gain * abs((z_load + rout) / z_load)


def series_rc(z, frequency):
    """The series resistance and capacitance that present impedance z at frequency."""
    z = complex(z)
    _positive("frequency", frequency)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)) or z.real <= 0:
        raise ValueError(f"an input impedance needs a positive real part, not {z}")
    if z.imag >= 0:
        raise ValueError(f"the input impedance {z:.4g} ohm is inductive: no series capacitance fits it")
    return z.real, -1 / (2 * math.pi * frequency * z.imag)


def output_resistance(z_total, z_load_differential):
    """Per-side resistance of a differential port measured in parallel with a known load."""
    z_total, z_load = complex(z_total), complex(z_load_differential)
    if abs(z_total) == 0 or abs(z_load) == 0:
        raise ValueError("a zero impedance")
    z_port = 1 / (1 / z_total - 1 / z_load)
    if z_port.real <= 0:
        raise ValueError(f"the port's own impedance {z_port:.4g} ohm has no positive real part")
    return z_port.real / 2


def if_noise_density(noise_factor, gain_open, source_resistance=50.0):
    """Differential open-circuit IF noise density (V/sqrt(Hz)) that gives a DSB noise factor F.

    gain_open is the conversion gain from the available amplitude (half the EMF); the source's own
    noise, 4 k T0 Rs on the EMF, reaches the IF from both sidebands at half that gain each:
    S = F 2 (gain_open/2)^2 4 k T0 Rs."""
    if not (math.isfinite(noise_factor) and noise_factor >= 1):
        raise ValueError(f"a noise factor is at least 1, not {noise_factor}")
    _positive("gain", gain_open)
    return math.sqrt(noise_factor * 2 * (gain_open / 2) ** 2 * 4 * BOLTZMANN * T0 * _positive("source resistance", source_resistance))


def noise_factor(if_density, gain_loaded, source_resistance=50.0):
    """DSB noise factor from a loaded IF noise density and the loaded gain, as if_noise_density inverts."""
    _positive("IF noise density", if_density)
    _positive("gain", gain_loaded)
    return if_density ** 2 / (2 * (gain_loaded / 2) ** 2 * 4 * BOLTZMANN * T0 * _positive("source resistance", source_resistance))
