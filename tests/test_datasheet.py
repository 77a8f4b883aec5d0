import csv
import os
import math
import re
import shutil

import numpy as np
import pytest

from measure import datasheet, enabled, nf_bench
from measure.ngspice import BenchError

from test_benchpost import write_table
from test_nf_bench import common_lines, mixer_map


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# GAIN OVER THE BAND

def test_each_channel_moves_the_lo_two_megahertz_below():
    circuit = "Xsup a b c d 0 supplies\n.param flo=2.438e9 fif=10e6 pav_dbm=-60\nXlo lop lon 0 lo_src flo={flo}\n"
    changed = datasheet.channel_circuit(circuit, 2405)
    assert ".param flo=2.403e+09 fif=10e6 pav_dbm=-60" in changed
    assert "Xlo lop lon 0 lo_src flo={flo}" in changed
    assert ".param flo=2.478e+09 " in datasheet.channel_circuit(circuit, 2480)
    with pytest.raises(BenchError, match="has 0"):
        datasheet.channel_circuit("Xsup a b c d 0 supplies\n", 2405)


def test_the_row_channel_is_the_gain_bench_itself():
    assert datasheet.ROW_CHANNEL_MHZ - datasheet.LO_BELOW_MHZ == nf_bench.F_LO / 1e6
    assert datasheet.ROW_CHANNEL_MHZ in datasheet.CHANNELS_MHZ


# S11

def test_sweep_lines_go_before_the_endc():
    control = ".control\nop\nac lin 11 2.4e9 2.4835e9\necho done\n.endc\n.end"
    added = enabled.add_control(control, datasheet.s11_sweep_lines())
    assert added.index("echo done") < added.index("ac lin 201 1.5e+09 3.5e+09") < added.index(".endc")
    assert added.rstrip().endswith(".endc\n.end")
    with pytest.raises(BenchError, match="one .endc"):
        enabled.add_control(".control\nop\n", ["tran 1n 2n"])


def s11_folder(tmp_path, gamma):
    frequency = np.linspace(*datasheet.S11_SWEEP)
    write_table(tmp_path / "s11_sweep.dat", {"frequency": frequency, "s11_re": gamma(frequency).real,
                                              "s11_im": gamma(frequency).imag})
    return tmp_path


def test_s11_curve_reads_the_reflection(tmp_path):
    folder = s11_folder(tmp_path, lambda f: 0.1 * np.exp(1j * f / 1e9))
    frequency, gamma = datasheet.s11_curve(folder)
    assert frequency[0] == 1.5e9 and frequency[-1] == 3.5e9
    assert gamma[100] == pytest.approx(0.1 * np.exp(2.5j), rel=1e-9)


def test_s11_curve_refuses_an_active_or_short_sweep(tmp_path):
    with pytest.raises(BenchError, match="above 1"):
        datasheet.s11_curve(s11_folder(tmp_path, lambda f: 1.2 + 0 * f))
    write_table(tmp_path / "s11_sweep.dat", {"frequency": np.array([1e9, 2e9]), "s11_re": np.zeros(2), "s11_im": np.zeros(2)})
    with pytest.raises(BenchError, match="2 points"):
        datasheet.s11_curve(tmp_path)
    (tmp_path / "s11_sweep.dat").unlink()
    with pytest.raises(FileNotFoundError):
        datasheet.s11_curve(tmp_path)


# NOISE FIGURE OVER IF

def test_the_noise_decks_take_the_if(tmp_path):
    text = nf_bench.rf_noise_deck(common_lines(27.0), tmp_path, if_frequency=5e6)
    sweeps = re.findall(r"(?m)^noise v\(ifp,ifn\) vrf lin 2 (\S+) (\S+) 1$", text)
    assert (float(sweeps[0][0]), float(sweeps[0][1])) == (2.433e9, 2.443e9)
    text = nf_bench.if_noise_deck(common_lines(27.0), mixer_map(), [0.1, -0.1], tmp_path, if_frequency=0.5e6)
    assert text.count("noise v(ifp,ifn) vrf lin 1 500000 500000 1") == 2
    assert datasheet.NF_IF_MHZ[:2] == (0.5, 1) and 1 in datasheet.NF_IF_MHZ


# WAKE-UP

def wakeup_folder(tmp_path):
    t = np.linspace(0, 2e-6, 2001)
    taus = {"vlna": 50e-9, "vmix": 60e-9, "vlo": 40e-9, "vbias": 100e-9}
    finals = {"vlna": 2.5e-3, "vmix": 2.0e-3, "vlo": 1.3e-3, "vbias": 0.3e-3}
    enable = {"time": t}
    final = {}
    for pin in datasheet.SUPPLY_PINS:
        # ngspice's branch current flows into the source's positive node, so a drawn current reads negative
        enable[f"v.xsup.{pin}#branch"] = -finals[pin] * (1 - np.exp(-t / taus[pin]))
        final[f"v.xsup.{pin}#branch"] = np.array([-finals[pin]])
    write_table(tmp_path / "wakeup_enable.dat", enable)
    write_table(tmp_path / "wakeup_final.dat", final)
    return tmp_path, taus, finals


def test_wakeup_curve_writes_each_pin_and_its_settle_time(tmp_path):
    folder, taus, finals = wakeup_folder(tmp_path)
    settles = datasheet.wakeup_curve(folder, 0.432)
    assert settles["vbias"] == pytest.approx(taus["vbias"] * math.log(100), rel=2e-3)
    assert settles["vlo"] == pytest.approx(taus["vlo"] * math.log(100), rel=2e-3)
    curve = read_csv(folder / "wakeup.csv")
    assert list(curve[0]) == ["time_us", "lna_ma", "mix_ma", "lo_ma", "bias_ma"]
    assert float(curve[-1]["time_us"]) == pytest.approx(2.0)
    assert float(curve[-1]["lna_ma"]) == pytest.approx(2.5, rel=1e-6)
    assert float(curve[-1]["bias_ma"]) == pytest.approx(0.3, rel=1e-6)
    marks = {row["name"]: row for row in read_csv(folder / "wakeup_settle.csv")}
    assert float(marks["vdd_mix"]["final_ma"]) == pytest.approx(2.0)
    assert float(marks["vdd_mix"]["settle_us"]) == pytest.approx(0.06 * math.log(100), rel=2e-3)
    assert float(marks["every_branch"]["settle_us"]) == pytest.approx(0.432)
    assert float(marks["every_branch"]["final_ma"]) == pytest.approx(6.1)


def test_wakeup_curve_needs_every_pin(tmp_path):
    folder, _, _ = wakeup_folder(tmp_path)
    table = (folder / "wakeup_enable.dat").read_text().replace("v.xsup.vlo#branch", "v.xsup.vxx#branch")
    (folder / "wakeup_enable.dat").write_text(table)
    with pytest.raises(BenchError, match="vlo"):
        datasheet.wakeup_curve(folder, 0.4)


# FILES AND RUNS

def test_write_csv_refuses_ragged_or_infinite_columns(tmp_path):
    datasheet.write_csv(tmp_path / "ok.csv", {"a": [1, 2], "b": [3.5, 4.25]})
    assert read_csv(tmp_path / "ok.csv") == [{"a": "1", "b": "3.5"}, {"a": "2", "b": "4.25"}]
    with pytest.raises(BenchError, match="length"):
        datasheet.write_csv(tmp_path / "bad.csv", {"a": [1, 2], "b": [3]})
    with pytest.raises(BenchError, match="nan"):
        datasheet.write_csv(tmp_path / "bad.csv", {"a": [1, float("nan")]})


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_run_pairs_keeps_the_order_and_stops_on_a_failure(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = {"SPICE_USERINIT_DIR": str(tmp_path), "PATH": os.environ["PATH"]}
    jobs = []
    for volts in (1, 2, 3):
        sub = tmp_path / f"run{volts}"
        sub.mkdir()
        jobs.append((f"deck {volts}\nV1 a 0 {volts}\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n", "deck", sub))
    logs = datasheet.run_pairs(jobs, env)
    assert [re.search(r"v\(a\) = (\S+)", log).group(1) for log in logs] == ["1.000000e+00", "2.000000e+00", "3.000000e+00"]
    jobs[1] = ("bad deck\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n", "deck", tmp_path / "run2")
    with pytest.raises(BenchError):
        datasheet.run_pairs(jobs, env)
