import math

import numpy as np
import pytest

from measure import iq

FIF = 10e6
VEMF = 632.5e-6


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n")


def record(folder, gain_i=7.0, error_db=1.0, error_deg=3.0, swap=False, name="iq", fif=FIF, lo_pp=0.4):
    """A run's record: both IFs as known tones, Q leading I by 90 deg plus the phase error."""
    t = np.linspace(0, 2 / fif, 20001)
    amplitude_i = gain_i * VEMF / 2
    amplitude_q = amplitude_i * 10 ** (error_db / 20)
    w = 2 * np.pi * fif * t
    vi = amplitude_i * np.cos(w + 0.4)
    vq = amplitude_q * np.cos(w + 0.4 + math.radians(90 + error_deg))
    if swap:
        vi, vq = vq, vi
    lo = lo_pp / 2 * np.sign(np.sin(2 * np.pi * 2.438e9 * t + 0.1))
    write_table(folder / f"{name}.dat", {
        "time": t, "v(ifip)": 1.1 + vi / 2, "v(ifin)": 1.1 - vi / 2, "v(ifqp)": 1.1 + vq / 2, "v(ifqn)": 1.1 - vq / 2,
        "v(xdut.loip)": 1.0 + lo, "v(xdut.loin)": 1.0 - lo, "v(xdut.loqp)": 1.0 + lo, "v(xdut.loqn)": 1.0 - lo})
    (folder / f"{name}.params").write_text(f"fif = {fif:.10e}\nflo = 2.438e9\nvemf = {VEMF:.10e}\nvamp2 = 0.2\n")
    return folder


def irr_formula(error_db, error_deg):
    g = 10 ** (error_db / 20)
    c = math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))


def test_one_db_and_three_degrees_give_the_formula():
    assert iq.image_rejection_db(10 ** (1 / 20), 3.0) == pytest.approx(23.988, abs=1e-3)
    assert iq.image_rejection_db(10 ** (0.2 / 20), 2.0) == pytest.approx(33.593, abs=1e-3)


def test_known_signal_reads_its_errors(tmp_path):
    figures = iq.run_figures(record(tmp_path), "iq")
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(7.0), abs=1e-3)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(7.0) + 1.0, abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(1.0, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-3)
    assert figures["irr_db"] == pytest.approx(irr_formula(1.0, 3.0), abs=1e-3)
    assert figures["lo_swing_v"] == pytest.approx(0.4, abs=1e-6)


def test_lo_drift_compares_the_window_with_the_half_period_before(tmp_path):
    record(tmp_path, lo_pp=0.4)
    table = iq.benchpost.read_table(tmp_path / "iq.dat")
    t = table["time"]
    # the Q outputs' swing grows by 10% over the half period before the window, then holds; I holds
    grow = np.interp(t, [0, 0.5 / FIF, 1 / FIF, 2 / FIF], [0.9, 0.9, 1.0, 1.0])
    for pin in iq.LO_PINS[2:]:
        table[pin] = 1.0 + (table[pin] - 1.0) * grow
    write_table(tmp_path / "iq.dat", table)
    figures = iq.run_figures(tmp_path, "iq")
    assert figures["lo_swing_v"] == pytest.approx(0.4, abs=1e-3)
    # the mean amplitude before is 0.95 of the window's: 5.3% growth
    assert figures["lo_drift_pct"] == pytest.approx(100 * (1 / 0.95 - 1), abs=0.1)
    # shrinking reads negative and is still the larger move
    for pin in iq.LO_PINS[2:]:
        table[pin] = 1.0 + (table[pin] - 1.0) / grow ** 2
    write_table(tmp_path / "iq.dat", table)
    assert iq.run_figures(tmp_path, "iq")["lo_drift_pct"] == pytest.approx(100 * (0.95 / 1.0 - 1), abs=0.3)


def test_swapped_i_and_q_give_the_reciprocal(tmp_path):
    straight = iq.run_figures(record(tmp_path), "iq")
    swapped = iq.run_figures(record(tmp_path, swap=True), "iq")
    assert swapped["irr_db"] == pytest.approx(-straight["irr_db"], abs=1e-3)
    assert swapped["gain_error_db"] == pytest.approx(-1.0, abs=1e-3)
    assert abs(swapped["phase_error_deg"]) == pytest.approx(177.0, abs=1e-3)


def test_inverted_q_pair_reads_the_reciprocal():
    g = 10 ** (0.1 / 20)
    assert iq.image_rejection_db(g, iq.wrap_deg(1.0 + 180.0)) == pytest.approx(-iq.image_rejection_db(g, 1.0), abs=1e-9)


def test_wrap_keeps_the_half_open_range():
    assert iq.wrap_deg(-180.0) == 180.0
    assert iq.wrap_deg(270.0) == -90.0
    assert iq.wrap_deg(-90.0 - 360.0) == -90.0


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        iq.run_figures(tmp_path, "iq")
    record(tmp_path)
    (tmp_path / "iq.params").unlink()
    with pytest.raises(FileNotFoundError):
        iq.run_figures(tmp_path, "iq")


def test_garbled_record_fails(tmp_path):
    record(tmp_path)
    text = (tmp_path / "iq.dat").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "iq.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        iq.run_figures(tmp_path, "iq")


def test_record_without_a_path_fails(tmp_path):
    record(tmp_path)
    lines = (tmp_path / "iq.dat").read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(ifqn)"]
    (tmp_path / "iq.dat").write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    with pytest.raises(KeyError):
        iq.run_figures(tmp_path, "iq")


def test_short_record_fails(tmp_path):
    record(tmp_path)
    lines = (tmp_path / "iq.dat").read_text().splitlines()
    (tmp_path / "iq.dat").write_text("\n".join(lines[:15000]) + "\n")
    with pytest.raises(ValueError):
        iq.run_figures(tmp_path, "iq")


def test_a_path_with_no_if_fails():
    with pytest.raises(ValueError):
        iq.quadrature(1e-3 + 0j, 0j)


def test_static_clock_sees_a_free_running_divider():
    t = np.linspace(0, 3e-6, 30001)
    still = {"time": t, **{name: np.full_like(t, 1.0) for name in
                           ("v(xdut.loip)", "v(xdut.loin)", "v(xdut.loqp)", "v(xdut.loqn)", "v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)")}}
    assert iq.static_clock_mv(still) == pytest.approx(0.0, abs=1e-9)
    running = dict(still)
    running["v(xdut.loqp)"] = 1.0 + 0.1 * np.sin(2 * np.pi * 1.1e9 * t)
    assert iq.static_clock_mv(running) == pytest.approx(200.0, rel=1e-3)


def test_static_clock_reads_the_if_too_and_only_after_one_microsecond():
    t = np.linspace(0, 3e-6, 30001)
    table = {"time": t, **{name: np.full_like(t, 1.0) for name in
                           ("v(xdut.loip)", "v(xdut.loin)", "v(xdut.loqp)", "v(xdut.loqn)", "v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)")}}
    # a wake-up transient before 1 us is not judged
    table["v(xdut.loip)"] = 1.0 + 0.3 * (t < 0.9e-6)
    assert iq.static_clock_mv(table) == pytest.approx(0.0, abs=1e-9)
    # 2 mV of drift on the Q IF's negative side after 1 us
    table["v(ifqn)"] = 1.0 + 2e-3 * (t - 1e-6).clip(0) / 2e-6
    assert iq.static_clock_mv(table) == pytest.approx(2.0, rel=1e-6)


def test_static_clock_fails_on_a_short_run_or_a_missing_output():
    t = np.linspace(0, 0.9e-6, 901)
    names = ("v(xdut.loip)", "v(xdut.loin)", "v(xdut.loqp)", "v(xdut.loqn)", "v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)")
    with pytest.raises(ValueError):
        iq.static_clock_mv({"time": t, **{name: np.ones_like(t) for name in names}})
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(KeyError):
        iq.static_clock_mv({"time": t, **{name: np.ones_like(t) for name in names if name != "v(xdut.loqn)"}})


def test_power_sums_the_four_pins():
    t = np.linspace(0, 2e-7, 101)
    table = {"time": t, **{f"i(v.xsup.{name})": np.full_like(t, -2e-3) for name in iq.SUPPLIES}}
    assert iq.power_mw(table, 1.2, 1e-7, 2e-7) == pytest.approx(9.6)


def test_power_by_pin_keeps_each_pin_and_its_sign():
    t = np.linspace(0, 2e-7, 101)
    drawn = {"vlna": -2.5e-3, "vmix": -2.1e-3, "vlo": -5.0e-3, "vbias": -0.4e-3}
    table = {"time": t, **{f"i(v.xsup.{name})": np.full_like(t, value) for name, value in drawn.items()}}
    # the LNA pin draws its 2.5 mA only from just before the window: what came before is not averaged
    table["i(v.xsup.vlna)"] = np.where(t >= 0.97e-7, -2.5e-3, 0.0)
    pins = iq.power_pins_mw(table, 1.2, 1e-7, 2e-7)
    assert pins == pytest.approx({"vlna": 3.0, "vmix": 2.52, "vlo": 6.0, "vbias": 0.48}, rel=1e-3)
    table["i(v.xsup.vmix)"] = np.full_like(t, +2.1e-3)
    assert iq.power_pins_mw(table, 1.2, 1e-7, 2e-7)["vmix"] == pytest.approx(-2.52, rel=1e-6)
    del table["i(v.xsup.vbias)"]
    with pytest.raises(KeyError):
        iq.power_pins_mw(table, 1.2, 1e-7, 2e-7)
