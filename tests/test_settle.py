import numpy as np
import pytest

from measure.settle import settle_time, worst_settle


def exponential(tau, final=1e-3, stop=10e-6, points=20001):
    t = np.linspace(0, stop, points)
    return t, final * (1 - np.exp(-t / tau))


def test_first_order_settles_at_ln100_tau():
    tau = 100e-9
    t, y = exponential(tau)
    assert settle_time(t, y, 1e-3) == pytest.approx(tau * np.log(100), rel=1e-3)


def test_band_is_relative_to_final():
    t, y = exponential(100e-9)
    assert settle_time(t, y, 1e-3, relative=0.02) == pytest.approx(100e-9 * np.log(50), rel=1e-3)


def test_falling_waveform_and_overshoot():
    t = np.linspace(0, 2e-6, 4001)
    falling = 2e-3 + 1e-3 * np.exp(-t / 50e-9)
    assert settle_time(t, falling, 2e-3) == pytest.approx(50e-9 * np.log(50), rel=1e-3)
    ringing = 1e-3 * (1 - np.exp(-t / 100e-9) * np.cos(2 * np.pi * 20e6 * t))
    late = settle_time(t, ringing, 1e-3)
    assert 300e-9 < late < 100e-9 * np.log(100) + 1e-9


def test_never_settling_branch_raises():
    t, y = exponential(10e-6, stop=1e-6)
    with pytest.raises(ValueError, match="never settles"):
        settle_time(t, y, 1e-3)


def test_branch_that_stays_off_uses_the_floor():
    t = np.linspace(0, 1e-6, 101)
    y = np.where(t < 0.3e-6, 5e-6, 1e-9)
    with pytest.raises(ValueError):
        settle_time(t, y, 0.0)
    assert settle_time(t, y, 0.0, floor=0.1e-6) == pytest.approx(0.3e-6, abs=1e-8)


def test_worst_branch_in_both_orders():
    t, fast = exponential(50e-9)
    _, slow = exponential(200e-9)
    finals = {"fast": 1e-3, "slow": 1e-3}
    for branches in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        name, time = worst_settle(t, branches, finals)
        assert name == "slow"
        assert time == pytest.approx(200e-9 * np.log(100), rel=1e-3)


def test_small_branch_hidden_in_a_large_total_is_caught():
    # a 20 uA branch 10 % low inside a 300 uA pin total is within 1 % of the pin
    t = np.linspace(0, 2e-6, 2001)
    branch = 20e-6 * (1 - 0.1 * np.exp(-t / 1e-6))
    total = 280e-6 + branch
    with pytest.raises(ValueError, match="never settles"):
        worst_settle(t, {"pin": total, "branch": branch}, {"pin": 300e-6, "branch": 20e-6})


def test_missing_final_or_garbled_input_fails():
    t, y = exponential(100e-9)
    with pytest.raises(ValueError, match="no final value"):
        worst_settle(t, {"a": y}, {})
    with pytest.raises(ValueError):
        worst_settle(t, {}, {})
    y_bad = y.copy()
    y_bad[5] = np.nan
    with pytest.raises(ValueError):
        settle_time(t, y_bad, 1e-3)
    with pytest.raises(ValueError):
        settle_time(t[:-1], y, 1e-3)
