import math

import numpy as np
import pytest

from measure import iq, iq_record

VEMF = 632.5e-6
FIF = 2e6


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n")


def record(folder, name, fif, gain_i=6.0, error_db=0.3, error_deg=2.0, settle=False):
    """One run: both IFs at |fif|. Above the LO Q leads I by 90 deg plus the error, below it Q lags
    by as much (the same LO error seen from the other side)."""
    t = np.linspace(0, 2 / abs(fif), 40001)
    w = 2 * np.pi * abs(fif) * t
    sense = 1 if fif > 0 else -1
    ramp = np.where(t < 1 / abs(fif), 0.3, 1.0) if settle else 1.0
    amplitude_i = gain_i * VEMF / 2
    vi = ramp * amplitude_i * np.cos(w + 0.7)
    vq = ramp * amplitude_i * 10 ** (error_db / 20) * np.cos(w + 0.7 + sense * math.radians(90 + error_deg))
    write_table(folder / f"{name}.dat", {"time": t, "v(ifip)": 1.1 + vi / 2, "v(ifin)": 1.1 - vi / 2,
                                         "v(ifqp)": 1.1 + vq / 2, "v(ifqn)": 1.1 - vq / 2})
    (folder / f"{name}.params").write_text(f"fif = {fif:.10e}\nflo = 2.438e9\nvemf = {VEMF:.10e}\nvamp2 = 0.2\n")


def figures(folder, **errors):
    record(folder, "channel", FIF, **errors)
    record(folder, "image", -FIF, **errors)
    return iq_record.image_figures(iq_record.read_run(folder, "channel"), iq_record.read_run(folder, "image"))


def test_ideal_combination_matches_the_formula(tmp_path):
    found = figures(tmp_path, error_db=0.3, error_deg=2.0)
    expected = iq.image_rejection_db(10 ** (0.3 / 20), 2.0)
    assert found["irr_measured_db"] == pytest.approx(expected, abs=1e-3)
    assert found["irr_formula_db"] == pytest.approx(expected, abs=1e-3)
    assert found["irr_agreement_db"] == pytest.approx(0.0, abs=1e-3)
    assert found["gain_error_db"] == pytest.approx(0.3, abs=1e-4)
    assert found["phase_error_deg"] == pytest.approx(2.0, abs=1e-4)
    assert found["image_phase_error_deg"] == pytest.approx(2.0, abs=1e-4)
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-4)
    assert found["image_gain_q_db"] == pytest.approx(20 * math.log10(6.0) + 0.3, abs=1e-4)
    g, c = 10 ** (0.3 / 20), math.cos(math.radians(2.0))
    assert found["combined_gain_db"] == pytest.approx(20 * math.log10(6.0) + 10 * math.log10(1 + 2 * g * c + g * g), abs=1e-3)


def test_the_sign_of_the_phase_error_does_not_matter_but_its_size_does(tmp_path):
    small = figures(tmp_path, error_db=0.0, error_deg=1.0)["irr_measured_db"]
    negative = figures(tmp_path, error_db=0.0, error_deg=-1.0)["irr_measured_db"]
    double = figures(tmp_path, error_db=0.0, error_deg=2.0)["irr_measured_db"]
    assert small == pytest.approx(negative, abs=1e-3)
    # the image power goes with the square of the error: twice the error, 6 dB less rejection
    assert small - double == pytest.approx(6.02, abs=0.02)


def test_swapped_runs_give_the_reciprocal_and_are_refused(tmp_path):
    record(tmp_path, "channel", FIF)
    record(tmp_path, "image", -FIF)
    channel, image = iq_record.read_run(tmp_path, "channel"), iq_record.read_run(tmp_path, "image")
    with pytest.raises(ValueError, match="above the LO"):
        iq_record.image_figures(image, channel)
    # the same records taken with the Q pair reversed: the combination keeps the image instead
    (fif_c, vemf_c, p_c), (fif_i, vemf_i, p_i) = channel, image
    reversed_c = (fif_c, vemf_c, {"i": p_c["i"], "q": -p_c["q"]})
    reversed_i = (fif_i, vemf_i, {"i": p_i["i"], "q": -p_i["q"]})
    straight = iq_record.image_figures(channel, image)["irr_measured_db"]
    assert iq_record.image_figures(reversed_c, reversed_i)["irr_measured_db"] == pytest.approx(-straight, abs=1e-6)


def test_the_first_period_is_left_out(tmp_path):
    record(tmp_path, "channel", FIF, settle=True)
    record(tmp_path, "image", -FIF)
    found = iq_record.image_figures(iq_record.read_run(tmp_path, "channel"), iq_record.read_run(tmp_path, "image"))
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-3)


def test_unequal_runs_and_broken_records_fail(tmp_path):
    record(tmp_path, "channel", FIF)
    record(tmp_path, "image", -1.5e6)
    with pytest.raises(ValueError, match="differ"):
        iq_record.image_figures(iq_record.read_run(tmp_path, "channel"), iq_record.read_run(tmp_path, "image"))
    record(tmp_path, "image", -FIF)
    lines = (tmp_path / "image.dat").read_text().splitlines()
    (tmp_path / "image.dat").write_text("\n".join(lines[:25000]) + "\n")
    with pytest.raises(ValueError, match="before two IF periods"):
        iq_record.read_run(tmp_path, "image")
    lines[100] = lines[100].replace("e", "#", 1)
    (tmp_path / "image.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        iq_record.read_run(tmp_path, "image")
    (tmp_path / "image.params").unlink()
    with pytest.raises(FileNotFoundError):
        iq_record.read_run(tmp_path, "image")


def test_main_refuses_mismatch_samples_and_unknown_options(monkeypatch, capsys):
    assert iq_record.main(["--fast"]) == 2
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert iq_record.main([]) == 1
    assert " = " not in capsys.readouterr().out
