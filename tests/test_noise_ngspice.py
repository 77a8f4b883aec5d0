import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import noise

CASES = Path(__file__).parent / "cases"
LOSS_DB = 6.0
HOT_C = 85.0

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def simulate(folder, case, replacements, output):
    text = (CASES / case).read_text()
    for old, new in replacements.items():
        assert old in text, f"{old!r} not in {case}"
        text = text.replace(old, new)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / case).write_text(text)
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "HOME": str(folder)}
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout, noise.read_noise_output(folder / output)


def pad_run(folder, hold, pad_dtemp=0.0):
    line = f".param loss_db={LOSS_DB} hold={hold:.6g} pad_dtemp={pad_dtemp:.6g}"
    log, spectra = simulate(folder, "pad_noise.sp", {".param loss_db=6 hold=0 pad_dtemp=0": line}, "pad_noise.raw")
    gain = float(re.search(r"(?m)^gain = (\S+)", log)[1])
    return spectra[0], gain


def pad_group(name):
    return "source" if name == "rs" else "pad"


def rf_path_nf(spectrum):
    """The product's RF-path step: per-generator summary, groups, F_RF over the source's own noise."""
    bands = {1: noise.group_psd(spectrum, pad_group)}
    factor = noise.dsb_noise_factor(noise.rf_noise_factor(bands, ("source", "pad")), 0.0)
    return noise.noise_figure_db(factor)


def textbook_nf(loss_db, pad_kelvin):
    loss = 10 ** (loss_db / 10)
    return 10 * math.log10(1 + (loss - 1) * pad_kelvin / noise.T0)


def test_pad_at_85c_with_the_source_held_reads_its_textbook_nf(tmp_path):
    spectrum, _ = pad_run(tmp_path, noise.source_hold_dtemp(HOT_C))
    assert rf_path_nf(spectrum) == pytest.approx(textbook_nf(LOSS_DB, HOT_C + noise.CELSIUS), abs=0.1)


def test_pad_held_at_290k_reads_its_loss_at_85c(tmp_path):
    hold = noise.source_hold_dtemp(HOT_C)
    spectrum, _ = pad_run(tmp_path, hold, pad_dtemp=hold)
    assert rf_path_nf(spectrum) == pytest.approx(LOSS_DB, abs=0.1)


def test_forgetting_the_source_hold_reads_low_at_85c(tmp_path):
    held, _ = pad_run(tmp_path, noise.source_hold_dtemp(HOT_C))
    forgotten, _ = pad_run(tmp_path, 0.0)
    truth = textbook_nf(LOSS_DB, HOT_C + noise.CELSIUS)
    assert rf_path_nf(forgotten) < truth - 0.5
    assert rf_path_nf(forgotten) == pytest.approx(LOSS_DB, abs=0.1)
    assert rf_path_nf(held) - rf_path_nf(forgotten) > 0.5


def test_if_term_of_the_pad_at_85c_uses_290k(tmp_path):
    spectrum, gain = pad_run(tmp_path, noise.source_hold_dtemp(HOT_C))
    # open output of a matched pad: EMF over the voltage loss
    assert gain == pytest.approx(10 ** (-LOSS_DB / 20), rel=1e-5)
    groups = noise.group_psd(spectrum, pad_group)
    # the held source's own output noise is the reference the IF term divides by
    assert groups["source"] == pytest.approx(4 * noise.BOLTZMANN * noise.T0 * noise.RS * gain ** 2, rel=1e-3)
    # a linear two-port has one sideband, the IF term two
    factor = 1.0 + 2.0 * noise.if_noise_term(groups["pad"], gain)
    assert noise.noise_figure_db(factor) == pytest.approx(textbook_nf(LOSS_DB, HOT_C + noise.CELSIUS), abs=0.1)


@pytest.mark.parametrize("corner_c", [85.0, -20.0, 27.0])
def test_source_hold_keeps_the_resistor_at_290k(tmp_path, corner_c):
    replacements = {".temp 85": f".temp {corner_c:g}", ".param hold=0": f".param hold={noise.source_hold_dtemp(corner_c):.6g}"}
    _, spectra = simulate(tmp_path, "held_resistor.sp", replacements, "held_noise.raw")
    kelvin = spectra[0].generators()["rs"][0] / (4 * noise.BOLTZMANN * 50.0)
    assert kelvin == pytest.approx(noise.T0, abs=0.05)


def test_two_resistors_read_their_textbook_noise(tmp_path):
    _, spectra = simulate(tmp_path, "two_resistors.sp", {}, "forms.raw")
    generators = spectra[0].generators()
    assert sorted(generators) == ["rl", "rl_2", "rs"]
    # 50 ohm into 150 || 300 ohm at 300.15 K: the source's share of the output
    divider = 100.0 / 150.0
    assert generators["rs"][0] == pytest.approx(4 * noise.BOLTZMANN * 300.15 * 50.0 * divider ** 2, rel=1e-4)
