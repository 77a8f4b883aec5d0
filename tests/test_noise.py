import math
from pathlib import Path

import numpy as np
import pytest

from measure import noise

CASES = Path(__file__).parent / "cases"


# PARSING

def test_rawfile_case_parses_with_device_totals():
    spectra = noise.read_noise_output(CASES / "noise_summary.raw")
    assert len(spectra) == 1
    spectrum = spectra[0]
    assert list(spectrum.frequency) == [1e6, 2e6]
    generators = spectrum.generators()
    assert sorted(generators) == ["n.x1.nr1", "n.x1.xm1.nsg13_lv_nmos", "r2", "r2_1"]
    assert generators["r2"] == pytest.approx([4e-18, 9e-18])
    assert generators["r2_1"] == pytest.approx([1e-18, 1e-18])
    assert generators["n.x1.nr1"] == pytest.approx([2.5e-17, 2.5e-17])
    assert generators["n.x1.xm1.nsg13_lv_nmos"] == pytest.approx([5e-18, 16e-18])
    assert spectrum.output_psd() == pytest.approx([(7e-9) ** 2, (8e-9) ** 2])


def test_rawfile_squared_noise_is_not_squared_again():
    text = (CASES / "noise_summary.raw").read_text().replace("Noise Spectral Density Curves", "Noise Spectral Density Curves - (V^2 or A^2)/Hz")
    spectrum = noise.parse_noise_output(text)[0]
    assert spectrum.squared
    assert spectrum.psd("onoise_r2") == pytest.approx([2e-9, 3e-9])


def test_rawfile_cut_short_raises():
    text = (CASES / "noise_summary.raw").read_text()
    with pytest.raises(noise.NoiseFormatError, match="cut short"):
        noise.parse_noise_output(text[: len(text) - 40])


def test_rawfile_with_a_word_garbled_raises():
    text = (CASES / "noise_summary.raw").read_text().replace("4.000000000000000e-09", "4.0O0000000000000e-09")
    with pytest.raises(noise.NoiseFormatError, match="not a number"):
        noise.parse_noise_output(text)


def test_rawfile_without_a_noise_plot_raises():
    text = (CASES / "noise_summary.raw").read_text().replace("Noise Spectral Density Curves", "Integrated Noise")
    with pytest.raises(noise.NoiseFormatError, match="Spectral Density"):
        noise.parse_noise_output(text)


@pytest.mark.parametrize("text", ["", "   \n\n", "nothing that ngspice prints\n",
                                  "Index   frequency       onoise_spectrum\n0\t1.0e+06\t9.5e-10\n"])
def test_empty_or_foreign_input_raises(text):
    with pytest.raises(noise.NoiseFormatError):
        noise.parse_noise_output(text)


def test_missing_file_raises():
    with pytest.raises(noise.NoiseFormatError, match="cannot read"):
        noise.read_noise_output(CASES / "no_such_file.raw")


def test_spectrum_rejects_negative_and_nan_densities():
    with pytest.raises(noise.NoiseFormatError, match="negative"):
        noise.NoiseSpectrum([1e6], {"onoise_r1": [-1e-9]})
    with pytest.raises(noise.NoiseFormatError, match="nan"):
        noise.NoiseSpectrum([1e6], {"onoise_r1": [math.nan]})
    with pytest.raises(noise.NoiseFormatError, match="points"):
        noise.NoiseSpectrum([1e6, 2e6], {"onoise_r1": [1e-9]})


def test_devices_named_like_parts_stay_devices():
    spectrum = noise.NoiseSpectrum([1e6], {"onoise_rl": [3.5e-10], "onoise_rl_2": [2.5e-10], "onoise_rs": [6e-10]})
    assert sorted(spectrum.generators()) == ["rl", "rl_2", "rs"]


def test_parts_that_nearly_add_up_are_ambiguous():
    spectrum = noise.NoiseSpectrum([1e6], {"onoise_rl": [1e-9], "onoise_rl_thermal": [0.9e-9], "onoise_rl_1overf": [0.35e-9]})
    with pytest.raises(noise.NoiseFormatError, match="cannot tell"):
        spectrum.generators()


def test_spectrum_without_generators_raises():
    spectrum = noise.NoiseSpectrum([1e6], {"onoise_spectrum": [1e-9], "inoise_spectrum": [1e-9]})
    with pytest.raises(noise.NoiseFormatError, match="pts_per_summary"):
        spectrum.generators()


def test_index_finds_the_point_or_raises():
    spectrum = noise.NoiseSpectrum([2.437e9, 2.439e9], {"onoise_r1": [1e-9, 2e-9]})
    assert spectrum.index(2.439e9) == 1
    assert spectrum.index(2.437e9) == 0
    with pytest.raises(noise.NoiseFormatError, match="no noise point"):
        spectrum.index(2.438e9)


# GROUPS AND NOISE FACTOR

def test_group_psd_sums_generators_and_points():
    spectrum = noise.NoiseSpectrum([1e6, 2e6], {"onoise_ra": [1e-9, 2e-9], "onoise_rb": [3e-9, 1e-9], "onoise_rc": [1e-9, 1e-9]})
    groups = noise.group_psd(spectrum, lambda name: "x" if name in ("ra", "rb") else "y")
    assert groups["x"] == pytest.approx(1e-18 + 4e-18 + 9e-18 + 1e-18)
    assert groups["y"] == pytest.approx(2e-18)
    assert noise.group_psd(spectrum, lambda name: "all", points=[1])["all"] == pytest.approx(4e-18 + 1e-18 + 1e-18)
    with pytest.raises(noise.NoiseFormatError, match="no group"):
        noise.group_psd(spectrum, lambda name: None)


def test_group_psd_weights_each_point():
    spectrum = noise.NoiseSpectrum([1e6, 2e6], {"onoise_ra": [1e-9, 2e-9], "onoise_rb": [3e-9, 1e-9]})
    groups = noise.group_psd(spectrum, lambda name: "x", scale=[2.0, 0.5])
    assert groups["x"] == pytest.approx(2 * (1e-18 + 9e-18) + 0.5 * (4e-18 + 1e-18))
    swapped = noise.group_psd(spectrum, lambda name: "x", scale=[0.5, 2.0])
    assert swapped["x"] == pytest.approx(0.5 * (1e-18 + 9e-18) + 2 * (4e-18 + 1e-18))
    for bad in ([1.0], [1.0, -1.0], [1.0, float("nan")]):
        with pytest.raises(noise.NoiseFormatError, match="point weights"):
            noise.group_psd(spectrum, lambda name: "x", scale=bad)


def test_norton_scale_is_one_over_the_impedance_squared():
    assert noise.norton_scale([100.0, 50j, 30 - 40j]) == pytest.approx([1e-4, 4e-4, 4e-4])
    for bad in ([0.0], [float("inf")], []):
        with pytest.raises(noise.NoiseFormatError, match="impedance"):
            noise.norton_scale(bad)


def test_harmonic_weights():
    assert noise.harmonic_weight(1) == 1.0
    assert noise.harmonic_weight(3) == pytest.approx(1 / 9)
    assert noise.harmonic_weight(5) == pytest.approx(1 / 25)
    for bad in (2, 0, -3, 3.0):
        with pytest.raises(ValueError):
            noise.harmonic_weight(bad)


BANDS = {1: {"source": 2.0, "lna": 1.0, "loads": 7.0},
         3: {"source": 0.9, "lna": 9.0, "loads": 7.0},
         5: {"lna": 25.0}}


def test_rf_group_factors_weight_each_band():
    shares = noise.rf_group_factors(BANDS)
    assert shares["source"] == pytest.approx((2.0 + 0.9 / 9) / 2.0)
    assert shares["lna"] == pytest.approx((1.0 + 9.0 / 9 + 25.0 / 25) / 2.0)


def test_rf_noise_factor_sums_only_the_path():
    assert noise.rf_noise_factor(BANDS, ("source", "lna")) == pytest.approx(1.05 + 1.5)
    assert noise.rf_noise_factor(BANDS, ("source",)) == pytest.approx(1.05)
    with pytest.raises(noise.NoiseFormatError, match="cg"):
        noise.rf_noise_factor(BANDS, ("source", "lna", "cg"))
    with pytest.raises(ValueError):
        noise.rf_noise_factor(BANDS, ("lna",))


def test_rf_noise_factor_needs_the_source_and_the_fundamental():
    with pytest.raises(noise.NoiseFormatError, match="source"):
        noise.rf_group_factors({1: {"source": 0.0, "lna": 1.0}})
    with pytest.raises(noise.NoiseFormatError, match="source"):
        noise.rf_group_factors({1: {"lna": 1.0}})
    with pytest.raises(noise.NoiseFormatError, match="fundamental"):
        noise.rf_group_factors({3: {"source": 1.0}})
    with pytest.raises(noise.NoiseFormatError):
        noise.rf_group_factors({1: {"source": 1.0, "lna": math.nan}})


F_LO = 2.438e9


def test_lo_phase_levels_of_a_cosine():
    t = np.linspace(0, 20 / F_LO, 20001)
    wave = 0.2 * np.cos(2 * np.pi * F_LO * t)
    levels = noise.lo_phase_levels(t, wave, F_LO, 2 / F_LO, 20 / F_LO, 32)
    assert levels == pytest.approx(0.2 * np.cos(2 * np.pi * np.arange(32) / 32), abs=1e-6)
    with pytest.raises(ValueError, match="whole"):
        noise.lo_phase_levels(t, wave, F_LO, 2.5 / F_LO, 20 / F_LO, 32)


def test_dwell_weights_of_a_triangle_are_equal():
    t = np.linspace(0, 4, 9)
    wave = np.array([0, 1, 0, -1, 0, 1, 0, -1, 0], dtype=float)
    weights = noise.dwell_weights([-0.75, -0.25, 0.25, 0.75], t, wave)
    assert weights == pytest.approx([0.25] * 4)


def test_dwell_weights_follow_the_duty_cycle_in_both_orders():
    # high for 3/4 of the period, with short edges
    t = np.array([0, 0.01, 0.74, 0.76, 0.99, 1.0])
    wave = np.array([0, 1, 1, -1, -1, 0], dtype=float)
    high_first = noise.dwell_weights([1.0, -1.0], t, wave)
    low_first = noise.dwell_weights([-1.0, 1.0], t, wave)
    assert high_first == pytest.approx([0.75, 0.25], abs=1e-9)
    assert low_first == pytest.approx([0.25, 0.75], abs=1e-9)


def test_dwell_weights_share_a_bin_between_equal_levels():
    t = np.array([0, 0.01, 0.74, 0.76, 0.99, 1.0])
    wave = np.array([0, 1, 1, -1, -1, 0], dtype=float)
    weights = noise.dwell_weights([1.0, -1.0, 1.0], t, wave)
    assert weights == pytest.approx([0.375, 0.25, 0.375], abs=1e-9)
    assert weights.sum() == pytest.approx(1.0)


def test_dwell_weights_bad_input_raises():
    t = np.linspace(0, 1, 5)
    with pytest.raises(ValueError):
        noise.dwell_weights([], t, np.zeros(5))
    with pytest.raises(ValueError):
        noise.dwell_weights([math.nan], t, np.zeros(5))
    with pytest.raises(ValueError):
        noise.dwell_weights([0.0], t, np.zeros(4))


def test_phase_average_weights_and_checks():
    assert noise.phase_average([1.0, 3.0], [0.75, 0.25]) == pytest.approx(1.5)
    assert noise.phase_average([3.0, 1.0], [0.75, 0.25]) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="add up"):
        noise.phase_average([1.0, 3.0], [0.5, 0.25])
    with pytest.raises(ValueError):
        noise.phase_average([1.0, 3.0], [1.0])
    with pytest.raises(noise.NoiseFormatError):
        noise.phase_average([1.0, -3.0], [0.5, 0.5])


def test_if_noise_term_uses_290_kelvin_and_both_sidebands():
    gain = 7.0
    reference = 2 * gain ** 2 * 4 * 1.380649e-23 * 290.0 * 50.0
    assert noise.if_noise_term(reference, gain) == pytest.approx(1.0, rel=1e-12)
    assert noise.if_noise_term(reference, 2 * gain) == pytest.approx(0.25, rel=1e-12)
    with pytest.raises(ValueError):
        noise.if_noise_term(reference, 0.0)
    with pytest.raises(ValueError):
        noise.if_noise_term(-reference, gain)


def test_noise_factor_and_figure():
    assert noise.dsb_noise_factor(1.5, 0.5) == 2.0
    assert noise.noise_figure_db(2.0) == pytest.approx(3.0103, abs=1e-4)
    with pytest.raises(ValueError):
        noise.dsb_noise_factor(0.9, 0.1)
    with pytest.raises(ValueError):
        noise.dsb_noise_factor(1.2, math.nan)
    with pytest.raises(ValueError):
        noise.noise_figure_db(0.5)


def test_source_hold_dtemp():
    assert noise.source_hold_dtemp(85.0) == pytest.approx(-68.15)
    assert noise.source_hold_dtemp(-20.0) == pytest.approx(36.85)
    assert noise.source_hold_dtemp(16.85) == pytest.approx(0.0, abs=1e-12)
