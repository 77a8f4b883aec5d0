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
    short = T[T < mb.RECORD]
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
            "ratio_low": im3 / fundamental}


def test_block_summary_of_a_cubic():
    high, low = level(0.01, 2.0, -0.5), level(0.01 / 10 ** (5 / 20), 2.0, -0.5)
    summary = mb.block_summary(high, low)
    assert summary["transfer"] == pytest.approx(2.0, rel=1e-3)
    assert summary["intercept"] == pytest.approx(math.sqrt(4 / 3 * 4), rel=1e-3)
    # the upper product is twice as large here: its intercept is 3 dB lower
    assert 20 * math.log10(summary["intercept_upper"] / summary["intercept"]) == pytest.approx(-3.0103, abs=0.01)
    assert summary["slope"] == pytest.approx(3.0, abs=0.01)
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
    assert params["gain_db"] == pytest.approx(20 * math.log10(gain_open / 3.0))
    assert twotone.noise_factor(params["if_noise"], gain_open) == pytest.approx(10 ** 0.3)
    assert params["vcm"] == 1.0


def test_decks_name_their_parts():
    lines = mb.chain_lines("h.spice", "c.spice", "b.sp", ".subckt mote_quad\n.ends", mb.tone_lines(0.01), "Xlo lop lon 0 lo_static")
    text = "\n".join(lines)
    assert "Vpin rf_pin rfin 0" in text and "Xload ifp ifn 0 if_load" in text
    assert f"sin(0 0.01 {mb.TONES[0]:.9g})" in text and f"sin(0 0.01 {mb.TONES[1]:.9g})" in text
    assert mb.tone_lines(0) == ["Vrf rf_s 0 dc 0"]
    deck = mb.transient_deck("t", lines, [".nodeset v(a)=1"], ["v(ifp)"], "x.dat", 5e-12, 1e-5)
    assert "tran 5e-12" in deck and "option reltol=1e-05" in deck and ".nodeset v(a)=1" in deck and deck.rstrip().endswith(".end")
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
