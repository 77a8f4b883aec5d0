import dataclasses
import math

import numpy as np

from . import fourier, rawfile

BOLTZMANN = 1.380649e-23
T0 = 290.0                   # IEEE reference temperature, K
RS = 50.0
CELSIUS = 273.15
HARMONICS = (1, 3, 5)        # LO harmonics whose sidebands fold noise into the IF


class NoiseFormatError(ValueError):
    pass


@dataclasses.dataclass
class NoiseSpectrum:
    """One .noise analysis. density holds ngspice's vectors as printed (V or A per root Hz,
    or their squares when ngspice ran with sqrnoise)."""

    frequency: np.ndarray
    density: dict
    squared: bool = False

    def __post_init__(self):
        self.frequency = np.atleast_1d(np.asarray(self.frequency, dtype=float))
        if self.frequency.size == 0 or not np.all(np.isfinite(self.frequency)) or np.any(self.frequency <= 0):
            raise NoiseFormatError(f"noise frequencies must be positive numbers, not {self.frequency}")
        if not self.density:
            raise NoiseFormatError("the noise analysis holds no vectors")
        for name, values in list(self.density.items()):
            values = np.atleast_1d(np.asarray(values, dtype=float))
            if values.shape != self.frequency.shape:
                raise NoiseFormatError(f"{name} has {values.size} points, the frequency {self.frequency.size}")
            if not np.all(np.isfinite(values)):
                raise NoiseFormatError(f"{name} holds nan or inf")
            if np.any(values < 0):
                raise NoiseFormatError(f"{name} is negative, which no noise density can be")
            self.density[name] = values

    def psd(self, name):
        """Power spectral density of one vector, V^2/Hz or A^2/Hz."""
        if name not in self.density:
            raise NoiseFormatError(f"no noise vector {name!r}")
        values = self.density[name]
        return values.copy() if self.squared else values ** 2

    def output_psd(self):
        return self.psd("onoise_spectrum")

    def index(self, frequency, tolerance=1e-6):
        """The point at this frequency; error when none lies within the relative tolerance."""
        nearest = int(np.argmin(abs(self.frequency - frequency)))
        if abs(self.frequency[nearest] - frequency) > tolerance * frequency:
            raise NoiseFormatError(f"no noise point at {frequency:g} Hz (has {', '.join(f'{f:g}' for f in self.frequency)})")
        return nearest

    def generators(self):
        """{device: output PSD}: the per-generator summary, each device's total with its parts left out.
        A name that extends another by '_suffix' is taken for its part only where the parts' powers
        add up to that device's total; where that is unclear the summary is ambiguous and raises."""
        keys = [name[len("onoise_"):] for name in self.density
                if name.startswith("onoise_") and name != "onoise_spectrum" and not name.startswith("onoise_total")]
        if not keys:
            raise NoiseFormatError("no per-generator noise vectors: run .noise with pts_per_summary")

        known = set(keys)
        parents = {key: [key[:cut] for cut in range(key.rfind(".") + 1, len(key)) if key[cut] == "_" and key[:cut] in known]
                   for key in keys}
        extended = {parent for found in parents.values() for parent in found}
        claimed = {}
        for key in keys:
            if key not in extended and parents[key]:
                claimed.setdefault(max(parents[key], key=len), []).append(key)
        parts = set()
        for parent, candidates in claimed.items():
            total = self.psd("onoise_" + parent)
            summed = sum(self.psd("onoise_" + key) for key in candidates)
            scale = np.maximum(total, summed)
            error = np.divide(abs(summed - total), scale, out=np.zeros_like(scale), where=scale > 0)
            if np.all(error <= 0.02):
                parts.update(candidates)
            elif np.any(error > 0.1):
                continue
            else:
                raise NoiseFormatError(f"cannot tell whether {', '.join(candidates)} are parts of {parent} or devices of their own")
        totals = {key: self.psd("onoise_" + key) for key in keys if key not in parts}
        repeated = [key for key in totals if "#" in key]
        if repeated:
            raise NoiseFormatError(f"generator {repeated[0].split('#')[0]!r} appears twice")
        return totals


# PARSING

def _from_rawfile(text):
    spectra = []
    try:
        plots = rawfile.parse_ascii(text)
    except rawfile.RawFormatError as error:
        raise NoiseFormatError(str(error)) from None
    for plot in plots:
        if "noise spectral density" not in plot.name.lower():
            continue
        if "frequency" not in plot.vectors:
            raise NoiseFormatError(f"noise plot {plot.name!r} has no frequency vector")
        if any(np.iscomplexobj(values) for values in plot.vectors.values()):
            raise NoiseFormatError("a noise plot should be real, this one is complex")
        density = {name: values for name, values in plot.vectors.items() if name != "frequency"}
        squared = "^2" in plot.name or any("^2" in kind or "sqr" in kind for kind in plot.types.values())
        spectra.append(NoiseSpectrum(plot.vectors["frequency"], density, squared))
    if not spectra:
        raise NoiseFormatError("the rawfile holds no 'Noise Spectral Density Curves' plot")
    return spectra


def parse_noise_output(text):
    """Every .noise analysis in an ASCII rawfile that ngspice's write made. Anything garbled, cut
    short or empty raises NoiseFormatError."""
    if not isinstance(text, str) or not text.strip():
        raise NoiseFormatError("the noise output is empty")
    if not rawfile.is_rawfile(text):
        raise NoiseFormatError("not an ngspice ASCII rawfile")
    return _from_rawfile(text)


def read_noise_output(path):
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise NoiseFormatError(f"cannot read noise output {path}: {error.strerror}") from None
    try:
        return parse_noise_output(text)
    except NoiseFormatError as error:
        raise NoiseFormatError(f"{path}: {error}") from None


# GROUPS AND NOISE FACTOR

def group_psd(spectrum, classify, points=None, scale=None):
    """{group: output PSD summed over its generators and over the chosen points (all by default)};
    scale, one factor a point of the spectrum, weights each point first."""
    chosen = slice(None) if points is None else list(points)
    if scale is None:
        scale = np.ones_like(spectrum.frequency)
    scale = np.atleast_1d(np.asarray(scale, dtype=float))
    if scale.shape != spectrum.frequency.shape or not np.all(np.isfinite(scale)) or np.any(scale < 0):
        raise NoiseFormatError(f"the point weights {scale} do not fit the {spectrum.frequency.size} noise points")
    sums = {}
    for name, psd in spectrum.generators().items():
        group = classify(name)
        if not group:
            raise NoiseFormatError(f"generator {name!r} belongs to no group")
        sums[group] = sums.get(group, 0.0) + float(np.sum((psd * scale)[chosen]))
    return sums


def norton_scale(impedance):
    """1/|Z|^2 for each point: turns an output voltage PSD into the PSD of the current that the
    circuit drives into a short, where Z is the output impedance at that point."""
    magnitude = abs(np.atleast_1d(np.asarray(impedance, dtype=complex)))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise NoiseFormatError(f"output impedance {impedance} is no positive finite magnitude")
    return 1.0 / magnitude ** 2


def harmonic_weight(harmonic):
    """Power weight of an odd LO harmonic for a square commutation, 1/n^2."""
    if not (isinstance(harmonic, int) and harmonic >= 1 and harmonic % 2 == 1):
        raise ValueError(f"a square LO has only odd harmonics, not {harmonic!r}")
    return 1.0 / harmonic ** 2


def rf_group_factors(bands, source="source"):
    """Each group's share of F_RF. bands: {harmonic: {group: output PSD}}, each PSD summed over the
    same sidebands; the source's own PSD in the fundamental band is the reference."""
    if 1 not in bands:
        raise NoiseFormatError("the fundamental band is missing")
    reference = bands[1].get(source, 0.0)
    if not (math.isfinite(reference) and reference > 0):
        raise NoiseFormatError(f"the source's own noise in the fundamental band is {reference}: is the source resistor noisy and named?")
    shares = {}
    for harmonic, groups in bands.items():
        weight = harmonic_weight(harmonic)
        for group, psd in groups.items():
            if not (math.isfinite(psd) and psd >= 0):
                raise NoiseFormatError(f"group {group} in band {harmonic} has PSD {psd}")
            shares[group] = shares.get(group, 0.0) + weight * psd / reference
    return shares


def rf_noise_factor(bands, path, source="source"):
    """F_RF: the RF path's groups (the source among them) over the source's own fundamental noise."""
    shares = rf_group_factors(bands, source)
    missing = [group for group in path if group not in bands[1]]
    if missing:
        raise NoiseFormatError(f"no generator of {', '.join(missing)} in the fundamental band")
    if source not in path:
        raise ValueError("the RF path must hold the source itself")
    return sum(shares[group] for group in path)


def lo_phase_levels(t, wave, frequency, t_start, t_stop, count=32):
    """The waveform folded over whole LO periods and sampled at count equal phases of one period."""
    periods = fourier.whole_periods(t_start, t_stop, frequency)
    tw, yw = fourier.window(t, wave, t_start, t_stop)
    phases = t_start + (np.arange(periods)[:, None] + np.arange(count)[None, :] / count) / frequency
    return np.interp(phases, tw, yw).mean(axis=0)


def dwell_weights(levels, t, wave):
    """Weight of each frozen level: the time fraction that the piecewise-linear waveform spends in
    that level's bin of voltage. Bins split at midpoints between sorted distinct levels, the outer
    ones open; equal levels share their bin equally. The weights add up to one."""
    levels = np.asarray(levels, dtype=float)
    t, wave = fourier._samples(t, wave)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("the frozen levels must be a nonempty list of numbers")
    distinct, owner, counts = np.unique(levels, return_inverse=True, return_counts=True)
    edges = (distinct[:-1] + distinct[1:]) / 2.0
    low_edge = np.concatenate(([-np.inf], edges))
    high_edge = np.concatenate((edges, [np.inf]))
    step = np.diff(t)
    total = t[-1] - t[0]
    if total <= 0:
        raise ValueError("the waveform spans no time")
    low = np.minimum(wave[:-1], wave[1:])
    high = np.maximum(wave[:-1], wave[1:])
    swing = high - low
    flat = swing == 0
    dwell = np.zeros(distinct.size)
    if np.any(flat):
        dwell += np.bincount(np.searchsorted(edges, low[flat], side="right"), weights=step[flat], minlength=distinct.size)
    sloped = ~flat
    if np.any(sloped):
        overlap = np.clip(np.minimum(high[sloped, None], high_edge[None, :]) - np.maximum(low[sloped, None], low_edge[None, :]), 0.0, None)
        dwell += (overlap / swing[sloped, None] * step[sloped, None]).sum(axis=0)
    return dwell[owner] / counts[owner] / total


def phase_average(psd_per_phase, weights):
    """Dwell-weighted mean of the frozen-phase PSDs."""
    psd = np.asarray(psd_per_phase, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if psd.shape != weights.shape or psd.size == 0:
        raise ValueError(f"{psd.size} PSDs for {weights.size} weights")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise NoiseFormatError("a frozen-phase PSD is negative, nan or inf")
    if np.any(weights < 0) or abs(weights.sum() - 1.0) > 1e-6:
        raise ValueError(f"dwell weights must be non-negative and add up to one, not {weights.sum()}")
    return float(np.dot(psd, weights))


def if_noise_term(s_if, gain, rs=RS):
    """S_IF / (2 A^2 4 k T0 Rs): the IF output PSD over the source noise that both sidebands bring
    through the conversion gain A from the source EMF. T0 is 290 K at every corner."""
    if not (math.isfinite(s_if) and s_if >= 0):
        raise ValueError(f"the IF noise PSD must be a non-negative number, not {s_if}")
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"the conversion gain must be positive, not {gain}")
    return s_if / (2.0 * gain ** 2 * 4.0 * BOLTZMANN * T0 * rs)


def dsb_noise_factor(f_rf, if_term):
    """F = F_RF + S_IF / (2 A^2 4 k T0 Rs)."""
    if not (math.isfinite(f_rf) and f_rf >= 1.0):
        raise ValueError(f"F_RF must be at least 1 (the source counts itself), not {f_rf}")
    if not (math.isfinite(if_term) and if_term >= 0):
        raise ValueError(f"the IF term must be a non-negative number, not {if_term}")
    return f_rf + if_term


def noise_figure_db(factor):
    if not (math.isfinite(factor) and factor >= 1.0):
        raise ValueError(f"a noise factor is at least 1, not {factor}")
    return 10.0 * math.log10(factor)


def source_hold_dtemp(corner_temp_c, hold_k=T0):
    """dtemp for a resistor that must stay at hold_k while the circuit runs at corner_temp_c.
    ngspice 45 gives a resistor with temp= instance noise at that temperature plus tnom, so the
    hold uses dtemp, which it honours."""
    if not math.isfinite(corner_temp_c):
        raise ValueError(f"corner temperature is not a number: {corner_temp_c}")
    return hold_k - CELSIUS - corner_temp_c
