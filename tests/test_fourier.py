import math

import numpy as np
import pytest

from measure import fourier

F = 10e6
T = 1 / F


def uneven_grid(stop, count=4000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_phasor_of_a_cosine_on_an_uneven_grid():
    t = uneven_grid(2 * T)
    y = 0.37 * np.cos(2 * np.pi * F * t + 0.6) + 0.05
    x = fourier.phasor(t, y, F, T, 2 * T)
    assert abs(x) == pytest.approx(0.37, rel=1e-4)
    assert np.angle(x) == pytest.approx(0.6, abs=1e-3)


def test_phasor_phase_sign_of_a_sine():
    t = uneven_grid(T)
    x = fourier.phasor(t, 2e-3 * np.sin(2 * np.pi * F * t), F, 0.0, T)
    assert abs(x) == pytest.approx(2e-3, rel=1e-4)
    assert np.angle(x) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_phasor_separates_two_tones():
    t = uneven_grid(2 * T, count=8000)
    y = 1.0 * np.cos(2 * np.pi * F * t) + 0.3 * np.cos(2 * np.pi * 2 * F * t - 1.0) + 0.5
    assert abs(fourier.phasor(t, y, F, 0.0, 2 * T)) == pytest.approx(1.0, rel=1e-4)
    low = fourier.phasor(t, y, 2 * F, 0.0, 2 * T)
    assert abs(low) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(low) == pytest.approx(-1.0, abs=1e-3)


def test_window_that_is_not_whole_periods_raises():
    t = uneven_grid(2 * T)
    y = np.cos(2 * np.pi * F * t)
    with pytest.raises(ValueError, match="whole"):
        fourier.phasor(t, y, F, 0.0, 1.5 * T)
    with pytest.raises(ValueError, match="whole"):
        fourier.whole_periods(0.0, 1.001 * T, F)


def test_whole_periods_counts_and_checks():
    assert fourier.whole_periods(T, 3 * T, F) == 2
    with pytest.raises(ValueError):
        fourier.whole_periods(2 * T, T, F)
    with pytest.raises(ValueError):
        fourier.whole_periods(0.0, T, -F)
    with pytest.raises(ValueError):
        fourier.whole_periods(0.0, math.nan, F)


def test_window_outside_the_run_raises():
    t = uneven_grid(T)
    with pytest.raises(ValueError, match="outside"):
        fourier.phasor(t, np.cos(2 * np.pi * F * t), F, T, 2 * T)


def test_garbled_waveforms_raise():
    t = uneven_grid(T)
    y = np.cos(2 * np.pi * F * t)
    bad = y.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError, match="nan"):
        fourier.phasor(t, bad, F, 0.0, T)
    with pytest.raises(ValueError, match="backwards"):
        fourier.phasor(t[::-1], y, F, 0.0, T)
    with pytest.raises(ValueError, match="shape"):
        fourier.phasor(t, y[:-1], F, 0.0, T)


def test_mean_and_drift_of_a_ramp():
    t = uneven_grid(3e-6)
    y = 0.9 + 2e4 * t
    assert fourier.mean(t, y, 1e-6, 2e-6) == pytest.approx(0.9 + 2e4 * 1.5e-6, rel=1e-9)
    assert fourier.window_drift(t, y, 2e-6, 3e-6) == pytest.approx(2e4 * 1e-6, rel=1e-6)
    assert fourier.window_drift(t, -y, 2e-6, 3e-6) == pytest.approx(-2e4 * 1e-6, rel=1e-6)


def test_drift_of_a_settling_exponential():
    t = uneven_grid(4e-6)
    tau = 0.5e-6
    y = 1.0 - np.exp(-t / tau)

    def average(a, b):
        return 1.0 - tau * (np.exp(-a / tau) - np.exp(-b / tau)) / (b - a)

    expected = average(2e-6, 4e-6) - average(0.0, 2e-6)
    assert fourier.window_drift(t, y, 2e-6, 4e-6) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(ValueError, match="outside"):
        fourier.window_drift(t, y, 1e-6, 3.5e-6)


def test_available_amplitude_is_half_the_emf():
    assert fourier.available_amplitude(-60) == pytest.approx(math.sqrt(2 * 50 * 1e-9), rel=1e-12)
    assert fourier.available_amplitude(0, 75) == pytest.approx(math.sqrt(0.15), rel=1e-12)


def test_gain_db_and_its_inputs():
    assert fourier.gain_db(10.0, 1.0) == pytest.approx(20.0)
    assert fourier.gain_db(1.0, 10.0) == pytest.approx(-20.0)
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(ValueError):
            fourier.gain_db(bad, 1.0)
        with pytest.raises(ValueError):
            fourier.gain_db(1.0, bad)


def test_if_gain_against_the_available_amplitude():
    t = np.union1d(uneven_grid(2 * T), [T])
    emf = 2 * fourier.available_amplitude(-60)
    amplitude = 15.0 * emf / 2
    # a first period at half amplitude: only the second may count
    envelope = np.where(t < T, 0.5, 1.0)
    v_pos = 0.99 + envelope * amplitude / 2 * np.cos(2 * np.pi * F * t)
    v_neg = 0.99 - envelope * amplitude / 2 * np.cos(2 * np.pi * F * t)
    assert fourier.if_gain_db(t, v_pos, v_neg, F, T, 2 * T, emf) == pytest.approx(20 * math.log10(15.0), abs=1e-3)
    assert fourier.if_gain_db(t, v_pos, v_neg, F, 0.0, T, emf) == pytest.approx(20 * math.log10(7.5), abs=1e-2)
    # a common-mode tone carries no differential gain
    with pytest.raises(ValueError):
        fourier.if_gain_db(t, v_pos, v_pos, F, T, 2 * T, emf)
