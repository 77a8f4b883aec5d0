import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from measure import netlist, twotone

CASES = Path(__file__).parent / "cases"
F1, F2 = 4e6, 6e6
T_STOP = 0.5e-6


def cubic_record(amplitude, a1=2.0, a3=-0.5, points=20001):
    """y = a1 x + a3 x^3 of two equal tones: its input intercept is sqrt(4/3 |a1/a3|)."""
    t = np.linspace(0, T_STOP, points)
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    return t, a1 * x + a3 * x ** 3


def test_intercept_and_slope_of_a_cubic():
    exact = math.sqrt(4 / 3 * 2.0 / 0.5)
    found = {}
    for amplitude in (0.01, 0.01 * 10 ** (5 / 20)):
        t, y = cubic_record(amplitude)
        found[amplitude] = twotone.two_tone(t, y, (F1, F2), twotone.products(F1, F2), 0, T_STOP) | {"input": amplitude}
        value = twotone.intercept(amplitude, found[amplitude]["fundamental"], found[amplitude]["im3_low"])
        assert 20 * math.log10(value / exact) == pytest.approx(0, abs=0.01)
    low, high = found.values()
    assert twotone.im3_slope(low["input"], low["im3_low"], high["input"], high["im3_low"]) == pytest.approx(3, abs=0.01)


def test_a_stronger_cubic_has_a_lower_intercept():
    t, y = cubic_record(0.01, a3=-1.0)
    found = twotone.two_tone(t, y, (F1, F2), twotone.products(F1, F2), 0, T_STOP)
    assert twotone.intercept(0.01, found["fundamental"], found["im3_low"]) == pytest.approx(math.sqrt(4 / 3 * 2.0), rel=1e-3)


def test_the_lower_and_upper_products_are_told_apart():
    t = np.linspace(0, T_STOP, 20001)
    y = np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t) + 1e-3 * np.cos(2 * np.pi * 2e6 * t) + 4e-3 * np.cos(2 * np.pi * 8e6 * t)
    found = twotone.two_tone(t, y, (F1, F2), (2e6, 8e6), 0, T_STOP)
    assert found["im3_low"] == pytest.approx(1e-3, rel=1e-3)
    assert found["im3_high"] == pytest.approx(4e-3, rel=1e-3)


def test_products_need_rising_tones():
    assert twotone.products(2.442e9, 2.444e9) == (2.440e9, 2.446e9)
    with pytest.raises(ValueError):
        twotone.products(2.444e9, 2.442e9)


def test_a_window_of_broken_periods_or_no_products_fails():
    t, y = cubic_record(0.01)
    with pytest.raises(ValueError):
        twotone.two_tone(t, y, (F1, F2), (2e6, 8e6), 0, 0.37e-6)
    linear = np.cos(2 * np.pi * F1 * t)
    with pytest.raises(ValueError):
        twotone.two_tone(t, linear * 0, (F1, F2), (2e6, 8e6), 0, T_STOP)


def test_slope_needs_two_levels_and_positive_values():
    assert twotone.im3_slope(1, 1, 10, 1000) == pytest.approx(3)
    assert twotone.im3_slope(10, 1000, 1, 1) == pytest.approx(3)
    with pytest.raises(ValueError):
        twotone.im3_slope(1, 1, 1, 2)
    with pytest.raises(ValueError):
        twotone.im3_slope(1, -1, 2, 8)


def test_cascade_of_intercepts():
    # the second block alone, referred to the input through 0.1 A/V: 5 mA / 0.1 = 50 mV
    assert twotone.cascade_intercept(1e6, 0.1, 5e-3) == pytest.approx(0.05, rel=1e-6)
    # two equal contributions lower the intercept by 3 dB
    both = twotone.cascade_intercept(0.05, 0.1, 5e-3)
    assert 20 * math.log10(both / 0.05) == pytest.approx(-3.0103, abs=1e-3)
    # a larger first-block transfer drives the second harder
    assert twotone.cascade_intercept(1.0, 0.2, 5e-3) < twotone.cascade_intercept(1.0, 0.1, 5e-3)
    with pytest.raises(ValueError):
        twotone.cascade_intercept(0.05, 0.0, 5e-3)


def test_available_power():
    assert twotone.available_dbm(0.1) == pytest.approx(-10.0)
    assert twotone.available_dbm(0.2) == pytest.approx(-10.0 + 6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        twotone.available_dbm(0.0)


def test_series_rc_of_an_input():
    w = 2 * math.pi * 2.44e9
    rin, cin = twotone.series_rc(complex(40, -1 / (w * 1.2e-12)), 2.44e9)
    assert rin == pytest.approx(40)
    assert cin == pytest.approx(1.2e-12)
    with pytest.raises(ValueError):
        twotone.series_rc(complex(40, 50), 2.44e9)
    with pytest.raises(ValueError):
        twotone.series_rc(complex(-1, -50), 2.44e9)


def test_output_resistance_takes_the_load_away():
    port, load = 2 * 190.0, 2 * twotone.load_impedance(4e6, 20e3, 2e-12)
    total = 1 / (1 / port + 1 / load)
    assert twotone.output_resistance(total, load) == pytest.approx(190.0, rel=1e-9)
    assert twotone.output_resistance(port, 1e30) == pytest.approx(190.0)


def test_open_gain_undoes_the_load_divider():
    z = twotone.load_impedance(4e6, 20e3, 2e-12)
    loaded = 10.0 * abs(z / (z + 190.0))
    assert twotone.open_gain(loaded, 190.0, z) == pytest.approx(10.0)
    assert twotone.load_impedance(1.0, 20e3, 2e-12) == pytest.approx(20e3, rel=1e-6)
    assert abs(twotone.load_impedance(1 / (2 * math.pi * 20e3 * 2e-12), 20e3, 2e-12)) == pytest.approx(20e3 / math.sqrt(2))


def test_noise_density_and_factor_invert():
    density = twotone.if_noise_density(2.0, 14.5)
    assert twotone.noise_factor(density, 14.5) == pytest.approx(2.0)
    # the source alone (F = 1) through a gain of 2 from the available amplitude: 2 (1)^2 4 k T0 50
    assert twotone.if_noise_density(1.0, 2.0) ** 2 == pytest.approx(2 * 4 * 1.380649e-23 * 290 * 50)
    with pytest.raises(ValueError):
        twotone.if_noise_density(0.5, 14.5)


def test_cut_at_cascode_moves_only_the_cascode_drain():
    text = (CASES / "lna_cut.sp").read_text()
    cut, name = netlist.cut_at_cascode(text, extra=["Icut1 cut_d vss dc 0 sin(0 1u 1g)"])
    lna = netlist.subckt(cut, "lna")
    assert name == "xm2"
    lines = {item.name: item for item in lna.instances()}
    assert lines["xm2"].nodes[0] == "cut_d"
    assert lines["xm1"].nodes[0] == "d1"
    assert lines["rsh"].nodes[:2] == ["out", "vdd"]
    assert lines["vcut"].nodes == ["cut_d", "out"]
    assert "icut1" in lines
    assert netlist.subckt(cut, "mixer_core").body == netlist.subckt(text, "mixer_core").body


def test_cut_needs_exactly_one_drain_on_the_output():
    text = (CASES / "lna_cut.sp").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.cut_at_cascode(text.replace("XM1 d1 g", "XM1 out g"))
    with pytest.raises(netlist.NetlistError):
        netlist.cut_at_cascode(text.replace("XM2 out vdd", "XM2 d2 vdd"))
    with pytest.raises(netlist.NetlistError):
        netlist.cut_at_cascode(text, cell="lna2")


def test_merge_keeps_totals_and_distinct_devices():
    text = (CASES / "lna_cut.sp").read_text()
    merged, before, after = netlist.merge_parallel(text, "mixer_core")
    assert (before, after) == (5, 3)
    items = {item.name: item for item in netlist.subckt(merged, "mixer_core").instances()}
    assert set(items) == {"x1", "x3", "x4", "c1"}
    params = dict(word.split("=") for word in items["x1"].line.split() if "=" in word)
    assert params["m"] == "2"
    assert 2 * netlist.si_number(params["as"]) == pytest.approx(0.95e-12 + 1.7e-12)
    assert 2 * netlist.si_number(params["pd"]) == pytest.approx(5.38e-6 + 3e-6)
    # drain and source swapped, or another length, stay apart
    assert "m=1" in items["x3"].line and "m=1" in items["x4"].line
    assert netlist.subckt(merged, "lna").body == netlist.subckt(text, "lna").body


def test_merge_refuses_what_it_cannot_total():
    text = (CASES / "lna_cut.sp").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.merge_parallel(text.replace("ad=0.5p pd=3u ", ""), "mixer_core")
    with pytest.raises(netlist.NetlistError):
        netlist.merge_parallel(text.replace("w=5u l=0.5u", "w=5u l=0.5u m=2"), "mixer_core")
    with pytest.raises(netlist.NetlistError):
        netlist.si_number("5x")


# THE SIGN OF THE THIRD ORDER

def shifted_cubic_record(amplitude, a3, phases=(0.3, -1.1), delay=0.0, points=20001):
    """y = 2 x + a3 x^3 of two tones with their own start phases, then delayed by delay."""
    t = np.linspace(0, T_STOP, points)
    x = amplitude * (np.cos(2 * np.pi * F1 * (t - delay) + phases[0]) + np.cos(2 * np.pi * F2 * (t - delay) + phases[1]))
    return t, 2.0 * x + a3 * x ** 3


@pytest.mark.parametrize("a3, expected", [(0.5, 0.0), (-0.5, 180.0)])
def test_im3_phase_tells_expansion_from_compression(a3, expected):
    t, y = shifted_cubic_record(0.01, a3, delay=13e-9)
    low, high = twotone.im3_phases_deg(t, y, (F1, F2), twotone.products(F1, F2), 0, T_STOP)
    for phase in (low, high):
        assert abs(cmath.phase(cmath.exp(1j * math.radians(phase - expected)))) < math.radians(0.1)
    assert twotone.phase_sign(low) == (1 if a3 > 0 else -1)


def test_im3_phase_divides_out_a_known_filter():
    t, y = cubic_record(0.01, a3=0.5)
    def response(f):
        # a pure delay cancels in the phase itself; this one does not
        return cmath.exp(-0.05j * (f / 1e6) ** 2)
    spectrum = {f: twotone.fourier.phasor(t, y, f, 0, T_STOP) for f in (F1, F2, 2e6, 8e6)}
    # the record through the filter: each line rotated by its own phase
    filtered = sum(abs(value) * np.cos(2 * np.pi * f * t + cmath.phase(value * response(f))) for f, value in spectrum.items())
    low, high = twotone.im3_phases_deg(t, filtered, (F1, F2), (2e6, 8e6), 0, T_STOP, response)
    assert low == pytest.approx(0.0, abs=0.1) and high == pytest.approx(0.0, abs=0.1)
    plain, _ = twotone.im3_phases_deg(t, filtered, (F1, F2), (2e6, 8e6), 0, T_STOP)
    assert abs(plain) > 10


def test_a_record_without_products_has_no_im3_phase():
    t = np.linspace(0, T_STOP, 20001)
    y = np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t)
    with pytest.raises(ValueError):
        twotone.im3_phases_deg(t, 0 * y, (F1, F2), (2e6, 8e6), 0, T_STOP)


def test_cascade_phase_follows_the_larger_term():
    # the second block's term (0.1/5e-3)^2 = 400 outweighs the first's 1/0.1^2 = 100
    assert twotone.cascade_phase_deg(0.1, 0.1, 5e-3, 180.0, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert twotone.cascade_phase_deg(0.1, 0.1, 5e-3, 0.0, 180.0) == pytest.approx(180.0, abs=1e-9)
    # and the first's where it is larger
    assert abs(twotone.cascade_phase_deg(0.01, 0.1, 5e-3, 180.0, 0.0)) == pytest.approx(180.0, abs=1e-9)
    # equal terms at 0 and 90 degrees meet at 45
    assert twotone.cascade_phase_deg(0.05, 0.1, 5e-3, 0.0, 90.0) == pytest.approx(45.0, abs=1e-9)


def test_phase_sign_refuses_a_phase_of_90_degrees_and_garbage():
    assert twotone.phase_sign(30.0) == 1 and twotone.phase_sign(-150.0) == -1
    with pytest.raises(ValueError):
        twotone.phase_sign(90.2)
    with pytest.raises(ValueError):
        twotone.phase_sign(float("nan"))
    with pytest.raises(ValueError):
        twotone.cascade_phase_deg(0.1, 0.0, 5e-3, 0.0, 0.0)
