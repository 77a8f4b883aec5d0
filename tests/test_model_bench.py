import math
from pathlib import Path

import numpy as np
import pytest

from measure import model_bench as mb
from measure import twotone
from measure.ngspice import BenchError

T = np.linspace(0, mb.SETTLE + mb.RECORD, 120001)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n")


def tones(frequencies, amplitudes):
    return sum(a * np.cos(2 * np.pi * f * T + 0.2 * k) for k, (f, a) in enumerate(zip(frequencies, amplitudes)))


def test_front_end_record_refers_to_the_available_amplitude(tmp_path):
    current = tones((*mb.TONES, *mb.IM3_RF), (1e-4, 1e-4, 2e-9, 3e-9))
    write_table(tmp_path / "front.dat", {"time": T, "v(rfin)": 0 * T, mb.CUT_CURRENT: current})
    found = mb.front_end_figures(tmp_path / "front.dat", emf=0.01)
    assert found["input"] == pytest.approx(0.005)
    assert found["fundamental"] == pytest.approx(1e-4, rel=1e-4)
    assert found["im3_low"] == pytest.approx(2e-9, rel=1e-3)
    assert found["im3_high"] == pytest.approx(3e-9, rel=1e-3)


def test_mixer_record_takes_the_differential_if_and_the_cut_drive(tmp_path):
    frequencies = (*mb.IF_TONES, *mb.IM3_IF)
    amplitudes = (0.01, 0.01, 1e-6, 4e-6)
    vif = tones(frequencies, amplitudes)
    seen = tones(frequencies, [a * mb.probe_gain(f) for f, a in zip(frequencies, amplitudes)])
    drive = tones(mb.TONES, (5e-5, 5e-5))
    common = 1.0 + 1e-3 * (T > (mb.SETTLE + mb.RECORD / 2))
    write_table(tmp_path / "mixer.dat", {"time": T, mb.IF_PROBE: seen, "v(ifp)": common + vif / 2, "v(ifn)": common - vif / 2, mb.CUT_CURRENT: drive})
    found = mb.mixer_figures(tmp_path / "mixer.dat")
    assert found["fundamental"] == pytest.approx(0.01, rel=1e-4)
    assert found["im3_low"] == pytest.approx(1e-6, rel=1e-3)
    assert found["im3_high"] == pytest.approx(4e-6, rel=1e-3)
    assert found["input"] == pytest.approx(5e-5, rel=1e-4)
    assert found["vcm"] == pytest.approx(1.0005, abs=2e-6)
    assert found["drift"] == pytest.approx(1e-3, rel=1e-3)


def test_record_phases_give_the_sign_of_the_third_order(tmp_path):
    # a compressing front end: each product at 2 p1 - p2 and 2 p2 - p1, negative; then delayed 0.3 ns
    p1, p2, delay = 0.4, -1.3, 0.3e-9
    amplitudes, phases = (1e-4, 1e-4, -2e-9, -3e-9), (p1, p2, 2 * p1 - p2, 2 * p2 - p1)
    current = sum(a * np.cos(2 * np.pi * f * (T - delay) + p) for f, a, p in zip((*mb.TONES, *mb.IM3_RF), amplitudes, phases))
    write_table(tmp_path / "front.dat", {"time": T, "v(rfin)": 0 * T, mb.CUT_CURRENT: current})
    low, high = mb.front_end_figures(tmp_path / "front.dat", emf=0.01)["phases"]
    assert abs(low) == pytest.approx(180.0, abs=0.01) and abs(high) == pytest.approx(180.0, abs=0.01)
    # an expanding mixer seen through the probe, whose phase would otherwise turn the products
    frequencies = (*mb.IF_TONES, *mb.IM3_IF)
    phases = (p1, p2, 2 * p1 - p2, 2 * p2 - p1)
    vif = sum(a * np.cos(2 * np.pi * f * T + p) for f, a, p in zip(frequencies, (0.01, 0.01, 1e-6, 1e-6), phases))
    seen = sum(a * abs(mb.probe_response(f)) * np.cos(2 * np.pi * f * T + p + np.angle(mb.probe_response(f)))
               for f, a, p in zip(frequencies, (0.01, 0.01, 1e-6, 1e-6), phases))
    drive = tones(mb.TONES, (5e-5, 5e-5))
    write_table(tmp_path / "mixer.dat", {"time": T, mb.IF_PROBE: seen, "v(ifp)": 1 + vif / 2, "v(ifn)": 1 - vif / 2, mb.CUT_CURRENT: drive})
    low, high = mb.mixer_figures(tmp_path / "mixer.dat")["phases"]
    assert low == pytest.approx(0.0, abs=0.01) and high == pytest.approx(0.0, abs=0.01)


def test_gain_figures_take_the_second_if_period(tmp_path):
    t = np.linspace(0, mb.GAIN_STOP, 40001)
    # 0.1 V differential in the second period, 0.08 V in the first; the source EMF is 0.02 V
    amplitude = np.where(t < 1 / mb.F_TEST_IF, 0.08, 0.1)
    vif = amplitude * np.cos(2 * np.pi * mb.F_TEST_IF * t + 0.7)
    write_table(tmp_path / "gain.dat", {"time": t, "v(ifp)": 1 + vif / 2, "v(ifn)": 1 - vif / 2})
    found = mb.gain_figures(tmp_path / "gain.dat", 0.02)
    assert found["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert found["first_db"] == pytest.approx(20 * math.log10(0.08 / 0.01), abs=0.05)
    write_table(tmp_path / "short.dat", {"time": t[t < 0.15e-6], "v(ifp)": vif[t < 0.15e-6], "v(ifn)": 0 * vif[t < 0.15e-6]})
    with pytest.raises(BenchError):
        mb.gain_figures(tmp_path / "short.dat", 0.02)
    (tmp_path / "garbled.dat").write_text("time v(ifp) v(ifn)\n0 1 x\n")
    with pytest.raises(ValueError):
        mb.gain_figures(tmp_path / "garbled.dat", 0.02)


def test_the_probe_response_is_divided_out():
    assert mb.probe_gain(mb.PROBE_CORNER) == pytest.approx(0.5)
    assert mb.probe_gain(0) == 1
    t = np.linspace(0, mb.RECORD, 50001)
    frequencies = (*mb.IF_TONES, *mb.IM3_IF)
    amplitudes = (0.01, 0.01, 1e-6, 3e-6)
    seen = sum(a * mb.probe_gain(f) * np.cos(2 * np.pi * f * t) for f, a in zip(frequencies, amplitudes))
    fixed = twotone.two_tone(t, seen, mb.IF_TONES, mb.IM3_IF, 0, mb.RECORD, mb.probe_gain)
    assert fixed["fundamental"] == pytest.approx(0.01, rel=1e-5)
    assert fixed["im3_low"] == pytest.approx(1e-6, rel=1e-4) and fixed["im3_high"] == pytest.approx(3e-6, rel=1e-4)
    plain = twotone.two_tone(t, seen, mb.IF_TONES, mb.IM3_IF, 0, mb.RECORD)
    assert plain["im3_high"] < fixed["im3_high"]


def test_a_short_or_missing_record_fails(tmp_path):
    short = T[T < mb.SETTLE + mb.FRONT_RECORD * 0.99]
    write_table(tmp_path / "short.dat", {"time": short, "v(rfin)": 0 * short, mb.CUT_CURRENT: np.cos(1e9 * short)})
    with pytest.raises(BenchError):
        mb.front_end_figures(tmp_path / "short.dat", emf=0.01)
    with pytest.raises(FileNotFoundError):
        mb.front_end_figures(tmp_path / "none.dat", emf=0.01)
    write_table(tmp_path / "wrong.dat", {"time": T, "v(ifp)": 0 * T})
    with pytest.raises(KeyError):
        mb.mixer_figures(tmp_path / "wrong.dat")


def level(amplitude, a1, a3, scale=1.0):
    """A block y = a1 x + a3 x^3 driven by two tones of amplitude: its two-tone figures."""
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    im3 = abs(3 / 4 * a3 * amplitude ** 3)
    return {"input": amplitude, "fundamental": fundamental * scale, "im3_low": im3 * scale, "im3_high": 2 * im3 * scale,
            "ratio_low": im3 / fundamental, "phases": (0.0 if a3 * a1 > 0 else 180.0, 0.0 if a3 * a1 > 0 else 180.0)}


def test_block_summary_of_a_cubic():
    high, low = level(0.01, 2.0, -0.5), level(0.01 / 10 ** (5 / 20), 2.0, -0.5)
    summary = mb.block_summary(high, low)
    assert summary["transfer"] == pytest.approx(2.0, rel=1e-3)
    assert summary["intercept"] == pytest.approx(math.sqrt(4 / 3 * 4), rel=1e-3)
    # the upper product is twice as large here: its intercept is 3 dB lower
    assert 20 * math.log10(summary["intercept_upper"] / summary["intercept"]) == pytest.approx(-3.0103, abs=0.01)
    assert summary["slope"] == pytest.approx(3.0, abs=0.01)
    assert summary["phase"] == 180.0
    assert "step_db" not in summary
    halved = dict(high, ratio_low=high["ratio_low"] * 10 ** (0.5 / 20), im3_low=high["im3_low"] * 10 ** (0.5 / 20))
    assert mb.block_summary(high, low, halved)["step_db"] == pytest.approx(0.5)


def test_model_parameters_from_known_blocks():
    w = 2 * math.pi * mb.TONES[0]
    z_load = twotone.load_impedance(mb.IF_TONES[0], *mb.IF_LOAD)
    port = 2 * 180.0
    z_total = 1 / (1 / port + 1 / (2 * z_load))
    ports = {"zin_re": 40.0, "zin_im": -1 / (w * 0.5e-12), "pin_ratio": 3.0, "zif_re": z_total.real, "zif_im": z_total.imag}
    front = {"transfer": 0.075, "intercept": 1e6}
    mixer = {"transfer": 190.0, "intercept": 5e-3}
    params, gain_loaded, a_cascade = mb.model_parameters(ports, front, mixer, nf_db=3.0, vcm=1.0)
    assert gain_loaded == pytest.approx(0.075 * 190)
    assert a_cascade == pytest.approx(5e-3 / 0.075, rel=1e-6)
    assert params["iip3_v"] == pytest.approx(3.0 * 5e-3 / 0.075, rel=1e-6)
    assert params["rin"] == pytest.approx(40.0)
    assert params["cin"] == pytest.approx(0.5e-12)
    assert params["rout"] == pytest.approx(180.0, rel=1e-6)
    gain_open = 0.075 * 190 * abs((z_load + 180) / z_load)
    # gain_db adds back the switching loss of tanh(v / 0.05) at the board's LO, 0.0052 dB
    assert params["gain_db"] == pytest.approx(20 * math.log10(gain_open / 3.0) + 0.00524, abs=1e-4)
    assert params["lo_width"] == 0.05
    wide, _, _ = mb.model_parameters(ports, front, mixer, nf_db=3.0, vcm=1.0, lo_width=0.2)
    assert wide["gain_db"] - params["gain_db"] == pytest.approx(0.380 - 0.00524, abs=0.005)
    assert twotone.noise_factor(params["if_noise"], gain_open) == pytest.approx(10 ** 0.3)
    assert params["vcm"] == 1.0


def test_decks_name_their_parts():
    lines = mb.chain_lines("h.spice", "c.spice", "b.sp", ".subckt mote_quad\n.ends", mb.tone_lines(0.01), "Xlo lop lon 0 lo_static")
    text = "\n".join(lines)
    assert "Vpin rf_pin rfin 0" in text and "Xload ifp ifn 0 if_load" in text
    assert f"sin(0 0.01 {mb.TONES[0]:.9g})" in text and f"sin(0 0.01 {mb.TONES[1]:.9g})" in text
    assert mb.tone_lines(0) == ["Vrf rf_s 0 dc 0"]
    deck = mb.transient_deck("t", lines, [".nodeset v(a)=1"], ["v(ifp)"], "x.dat", 5e-12, 1e-5, 3.5e-7)
    assert "tran 5e-12 3.5e-07" in deck and "option reltol=1e-05" in deck and ".nodeset v(a)=1" in deck and deck.rstrip().endswith(".end")
    assert all(f"{{icut}} {tone:.9g}" in line for line, tone in zip(mb.injection_lines(), mb.TONES))


def test_curve_file_sorts_sources_and_levels(tmp_path):
    found = {"fundamental": 0.01, "im3_low": 1e-5}
    mb.write_curve(tmp_path / "c.csv", {("transistors", -45.0): found, ("model", -50.0): found, ("model", -60.0): found})
    lines = (tmp_path / "c.csv").read_text().splitlines()
    assert lines[0] == "source,pin_dbm,fundamental_dbv,im3_dbv"
    assert lines[1].startswith("model,-60.00,-40.0000,-100.0000")
    assert lines[3].startswith("transistors,-45.00")


def test_main_refuses_unknown_options():
    assert mb.main(["--fast"]) == 2
    assert mb.main(["--chain", "--chain"]) == 2


# LARGE SIGNAL: THE MODEL'S EQUATIONS AND THEIR FITS

from measure import largesignal


def series_coefficients(iip3_v, phase, vlim):
    """The first, third and fifth order of the model's memoryless part of y(x), from a fit to small x."""
    x = np.linspace(-0.02, 0.02, 401) * iip3_v
    y = largesignal.compressor(x, iip3_v, phase, vlim)
    odd = np.polynomial.polynomial.polyfit(x, y, 7)
    return odd[1], odd[3], odd[5]


@pytest.mark.parametrize("phase, vlim", [(0, 0.2), (0, 0.08), (180, 0.04), (180, 0.05), (60, 0.08), (-120, 0.05)])
def test_in_phase_third_order_is_set_by_iip3_and_phase_alone(phase, vlim):
    a1, a3, a5 = series_coefficients(0.1, phase, vlim)
    in_phase = math.cos(math.radians(phase)) * 4 / 3 / 0.1 ** 2
    assert a1 == pytest.approx(1.0, rel=1e-6)
    assert a3 == pytest.approx(in_phase, rel=1e-3)
    expected_a5 = -in_phase / vlim ** 2 - 1 / (5 * vlim ** 4)
    assert a5 == pytest.approx(expected_a5, rel=2e-2)


@pytest.mark.parametrize("phase", [0, 63, 90, -45, 180])
def test_small_tone_fundamental_is_the_complex_cubic(phase):
    # far below the limit, one tone of amplitude A has the fundamental 1 + (3/4) a3 A^2, a3 complex
    a3 = 4 / 3 / 0.1 ** 2 * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
    found = largesignal.fundamental(2e-3, 0.1, phase, 0.05 if phase == 180 else 1.0)
    assert found == pytest.approx(1 + 0.75 * a3 * 4e-6, abs=5e-7)   # the tanh's fifth order adds 2e-7 at 180
    assert largesignal.third_order(0.1, phase) == pytest.approx(a3)


def test_the_default_is_the_plain_tanh_and_the_limit_holds():
    x = np.linspace(-1, 1, 201)
    assert largesignal.compressor(x, 0.1, 180, 0.05) == pytest.approx(0.05 * np.tanh(x / 0.05), abs=1e-12)
    assert np.max(abs(largesignal.compressor(10 * x, 0.1, 0, 0.08))) <= 0.08
    assert np.max(abs(largesignal.compressor(10 * x, 0.1, 90, 0.08, dx3=30 * x))) <= 0.08


def test_a_compressive_third_order_refuses_a_limit_above_its_bound():
    with pytest.raises(ValueError):
        largesignal.compressor(0.01, 0.1, 180, 0.06)
    # at 120 degrees the in-phase part is half: the bound is 1/sqrt(3 |a3c|) = 0.0707 V
    largesignal.compressor(0.01, 0.1, 120, 0.07)
    with pytest.raises(ValueError):
        largesignal.compressor(0.01, 0.1, 120, 0.072)
    for phase in (181, -181, float("nan"), "0"):
        with pytest.raises(ValueError):
            largesignal.compressor(0.01, 0.1, phase, 0.04)


def test_gain_change_of_the_describing_function():
    # far below the limit, one tone of amplitude A moves the gain by 20 log|1 + (3/4) a3 A^2|
    for phase in (0, 180, 60):
        a3 = 4 / 3 / 0.1 ** 2 * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
        assert largesignal.gain_change_db(1e-3, 0.1, phase, 0.05 if phase == 180 else 1.0) == pytest.approx(
            20 * math.log10(abs(1 + 0.75 * a3 * 1e-6)), abs=1e-5)
    # the plain tanh of a large tone: its fundamental tends to the square wave's 4/pi vlim
    assert largesignal.gain_change_db(50.0, 0.1, 180, 0.05) == pytest.approx(20 * math.log10(4 / math.pi * 0.05 / 50.0), abs=0.01)
    # +90 and -90 move the size alike: the quadrature part only turns the phase at third order
    assert largesignal.gain_change_db(0.02, 0.1, 90, 1.0) == pytest.approx(largesignal.gain_change_db(0.02, 0.1, -90, 1.0), abs=1e-9)


@pytest.mark.parametrize("phase, vlim", [(0, 0.15), (0, 0.3), (180, 0.12), (63, 0.16)])
def test_fit_limit_recovers_a_known_limit(phase, vlim):
    amplitudes = [0.03, 0.055, 0.1]
    changes = [largesignal.gain_change_db(a, 0.35, phase, vlim) for a in amplitudes]
    found, rms = largesignal.fit_limit(amplitudes, changes, 0.35, phase)
    assert found == pytest.approx(vlim, rel=1e-3)
    assert rms < 1e-4
    # the opposite phase cannot fit them as well
    _, other = largesignal.fit_limit(amplitudes, changes, 0.35, phase - 180 if phase > 0 else phase + 180)
    assert other > 10 * rms


def test_fit_limit_finds_no_limit_where_the_cubic_alone_fits():
    amplitudes = [0.03, 0.055, 0.1]
    a3 = largesignal.third_order(0.35, 63)
    changes = [20 * math.log10(abs(1 + 0.75 * a3 * a ** 2)) for a in amplitudes]
    found, rms = largesignal.fit_limit(amplitudes, changes, 0.35, 63)
    assert found > 10 and rms < 1e-3


def test_fit_limit_refuses_garbage():
    with pytest.raises(ValueError):
        largesignal.fit_limit([0.03, 0.1], [0.1], 0.35, 0)
    with pytest.raises(ValueError):
        largesignal.fit_limit([0.03, 0.1], [0.1, float("nan")], 0.35, 0)
    with pytest.raises(ValueError):
        largesignal.fit_limit([0.03, -0.1], [0.1, 0.2], 0.35, 0)


def test_switching_fundamental_of_the_board_lo():
    # an instant sign is the square itself; the trapezoid's 40 ps edges only move the crossings' slope
    assert largesignal.switching_fundamental(0.4, 1e-6, 2.438e9, 40e-12) == pytest.approx(1.0, abs=1e-3)
    # a wide width passes the trapezoid itself, whose fundamental is sin(pi f edge)/(pi f edge) of the square's
    edge_term = math.sin(math.pi * 2.438e9 * 40e-12) / (math.pi * 2.438e9 * 40e-12)
    assert largesignal.switching_fundamental(0.4, 40.0, 2.438e9, 40e-12) * 40.0 / 0.4 == pytest.approx(edge_term, rel=1e-3)
    # the figure test_model.py checks in ngspice
    assert largesignal.switching_loss_db(0.4, 0.2, 2.438e9, 40e-12) == pytest.approx(-0.380, abs=0.005)


@pytest.mark.parametrize("width", [0.03, 0.08, 0.2])
def test_fit_lo_width_recovers_a_known_width(width):
    drop = 20 * math.log10(largesignal.switching_fundamental(0.1, width, 2.438e9, 40e-12)
                           / largesignal.switching_fundamental(0.4, width, 2.438e9, 40e-12))
    assert largesignal.fit_lo_width(drop, 0.4, 0.1, 2.438e9, 40e-12) == pytest.approx(width, rel=1e-5)


def test_fit_lo_width_refuses_a_gain_that_does_not_fall():
    for drop in (0.1, 0.0, float("nan"), -15.0):
        with pytest.raises(ValueError):
            largesignal.fit_lo_width(drop, 0.4, 0.1, 2.438e9, 40e-12)
    with pytest.raises(ValueError):
        largesignal.fit_lo_width(-1.0, 0.1, 0.4, 2.438e9, 40e-12)


def test_large_signal_fit_from_chain_gains():
    rho, iip3_v, vlim, width = 3.0, 0.35, 0.16, 0.08
    reference = 23.2
    gains = {level: reference + largesignal.gain_change_db(rho * mb.fourier.available_amplitude(level), iip3_v, 63, vlim) for level in mb.LEVELS_DBM}
    drop = 20 * math.log10(largesignal.switching_fundamental(2 * mb.LO_REDUCED, width, mb.F_LO, mb.LO_EDGE)
                           / largesignal.switching_fundamental(2 * mb.LO_NOMINAL, width, mb.F_LO, mb.LO_EDGE))
    fit = mb.large_signal_fit(gains, reference, reference + drop, iip3_v, rho, 63)
    assert fit["vlim"] == pytest.approx(vlim, rel=1e-3)
    assert fit["lo_width"] == pytest.approx(width, rel=1e-5)
    assert fit["lo_drop_db"] == pytest.approx(drop)
    assert fit["rms_db"] < 1e-4 < fit["rms_other_db"]
    # a level missing from the runs fails
    with pytest.raises(KeyError):
        mb.large_signal_fit({-30.0: 23.3}, reference, reference + drop, iip3_v, rho, 63)


def test_gain_record_and_names(tmp_path):
    gains = {level: {"gain_db": 23.0 + (level + 30) / 100} for level in mb.LEVELS_DBM}
    mb.write_gains(tmp_path / "g.csv", 23.2, 23.18, gains, {level: 23.1 for level in mb.LEVELS_DBM}, 21.7, 21.75)
    lines = (tmp_path / "g.csv").read_text().splitlines()
    assert lines[0] == "pin_dbm,lo_vpp_a_side,transistors_db,model_db"
    assert lines[1] == "-60.00,0.4,23.2000,23.1800"
    assert lines[4] == "-20.00,0.4,23.1000,23.1000"
    assert lines[5] == "-60.00,0.1,21.7000,21.7500"
    assert mb.level_tag(-25.0) == "m25" and mb.level_tag(5.0) == "p5"
    with pytest.raises(ValueError):
        mb.level_tag(-22.5)


def test_jobs_come_from_the_environment_or_the_default(monkeypatch):
    monkeypatch.delenv("MODEL_BENCH_JOBS", raising=False)
    assert mb.jobs() == mb.JOBS
    monkeypatch.setenv("MODEL_BENCH_JOBS", "3")
    assert mb.jobs() == 3
    for bad in ("0", "three", "-2", "1.5"):
        monkeypatch.setenv("MODEL_BENCH_JOBS", bad)
        with pytest.raises(BenchError):
            mb.jobs()


def test_the_plan_holds_every_run_once_the_long_ones_first(tmp_path):
    def lines(cells, rf, lo):
        return mb.chain_lines("h", cells, "b", ".subckt mote_quad\n.ends", rf, lo)
    plan = mb.transistor_plan(lines, [], tmp_path, {"cut_gain": 0.07}, step_check=False, chain=False)
    names = [name for name, _ in plan]
    assert names == ["mixer_high", "mixer_low", "front_high", "front_low", "holdout", "gain_m20", "gain_m25", "gain_m30", "gain_lo"]
    decks = dict(plan)
    assert "tran 5e-12 3.5e-07" in decks["front_high"] and "tran 5e-12 6e-07" in decks["mixer_low"]
    assert "tran 5e-12 2e-07" in decks["gain_m20"] and "option reltol=0.0001" in decks["gain_m20"]
    assert f"sin(0 {2 * mb.fourier.available_amplitude(-20):.9g} {mb.F_LO + mb.F_TEST_IF:.9g})" in decks["gain_m20"]
    assert "vamp=0.05" in decks["gain_lo"] and "vamp" not in decks["gain_m30"]
    assert "lo_static" in decks["front_low"] and "lo_src" in decks["holdout"]
    assert "tran 5e-12 3e-07" in decks["holdout"] and f"{mb.F_LO + 15e6:.9g})" in decks["holdout"]
    full = [name for name, _ in mb.transistor_plan(lines, [], tmp_path, {"cut_gain": 0.07}, step_check=True, chain=True)]
    assert len(full) == len(set(full)) == len(names) + 2 + len(mb.CHAIN_TWO_TONE_DBM)


def test_holdout_record_reads_its_own_tones(tmp_path):
    t = np.linspace(0, mb.SETTLE + mb.HOLDOUT_RECORD, 60001)
    # IF tones at 15 and 20 MHz, products at 10 and 25 MHz, and a 5 MHz second-order line that must not count
    lines = {15e6: 0.1, 20e6: 0.1, 10e6: 2e-3, 25e6: 1e-3, 5e6: 5e-3}
    vif = sum(a * np.cos(2 * np.pi * f * t) for f, a in lines.items())
    seen = sum(a * abs(mb.probe_response(f)) * np.cos(2 * np.pi * f * t + np.angle(mb.probe_response(f))) for f, a in lines.items())
    write_table(tmp_path / "h.dat", {"time": t, mb.IF_PROBE: seen, "v(ifp)": 1 + vif / 2, "v(ifn)": 1 - vif / 2})
    found = mb.holdout_figures(tmp_path / "h.dat")
    assert found["fundamental"] == pytest.approx(0.1, rel=1e-4)
    assert found["im3_low"] == pytest.approx(2e-3, rel=1e-3) and found["im3_high"] == pytest.approx(1e-3, rel=1e-3)
    # a record cut short fails
    write_table(tmp_path / "short.dat", {"time": t[t < 0.25e-6], mb.IF_PROBE: seen[t < 0.25e-6], "v(ifp)": vif[t < 0.25e-6], "v(ifn)": 0 * t[t < 0.25e-6]})
    with pytest.raises(BenchError):
        mb.holdout_figures(tmp_path / "short.dat")
