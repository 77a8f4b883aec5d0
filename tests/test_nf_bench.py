import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import fourier, netlist, nf_bench, noise, rawfile

CASES = Path(__file__).parent / "cases"


def mixer_map():
    return netlist.map_mixer(netlist.subckt((CASES / "mixer_core_small.sp").read_text(), "mixer_core"))


def cells():
    return netlist.split_top(netlist.subckt((CASES / "top_small.sp").read_text(), "mote_quad"))[1]


def write_raw(path, plotname, columns):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


# GENERATOR GROUPS

@pytest.mark.parametrize("name, group", [
    ("rsrc", "source"),
    ("r.xlg.r1", "lg"),
    ("r.xf2.r1", "bench"),
    ("r.xload.r1", "loads"),
    ("r.xiref.r1", "bias"),
    ("r.xlo.rp", "lo_source"),
    ("r.xnf.xpad.rsub", "pad"),
    ("d.xnf.xpad.xesd_up.diodevdd_2kv", "pad"),
    ("n.xnf.xlna.xm1.nsg13_lv_nmos", "lna"),
    ("r.xnf.xxfmr.rsa", "xfmr"),
    ("n.xnf.xcore.xm3.nsg13_lv_nmos", "cg"),
    ("n.xnf.xcore.xrg4.nr1", "cg"),
    ("q.xnf.xcore.xq2.qnpn13g2", "quad"),
    ("n.xnf.xcore.xrl1.nr1", "loads"),
    ("n.xnf.xcore.xml2.nsg13_lv_nmos", "lo_buffer"),
    ("n.xnf.xbias.xm7.nsg13_lv_nmos", "bias"),
    ("r.xnf.rwire", "top"),
])
def test_generators_fall_in_their_groups(name, group):
    assert nf_bench.classify(name, cells(), mixer_map()) == group


def test_unknown_mixer_device_raises():
    with pytest.raises(nf_bench.BenchError, match="mixer_core"):
        nf_bench.classify("n.xnf.xcore.xnew.nsg13_lv_nmos", cells(), mixer_map())


def test_rf_path_and_if_term_split_the_groups():
    assert set(nf_bench.RF_PATH) == {"source", "lg", "pad", "lna", "xfmr", "cg"}


# CORNER AND ENVIRONMENT

def test_corner_temperature_from_the_header(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert nf_bench.corner_temperature(".lib x mos_ff\n.option seed=1\n.temp 85\n.param vdd=1.26\n") == 85.0
    with pytest.raises(nf_bench.BenchError, match="SIGNOFF_TEMP"):
        nf_bench.corner_temperature(".temp 27\n")
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert nf_bench.corner_temperature(".TEMP -20\n") == -20.0
    with pytest.raises(nf_bench.BenchError, match=".temp"):
        nf_bench.corner_temperature(".param vdd=1.2\n")


def test_missing_environment_fails_without_figures(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert nf_bench.main([]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "SIGNOFF_HEADER" in captured.err


def test_netlist_without_a_leaf_cell_fails(tmp_path):
    cells_file = tmp_path / "cells.spice"
    cells_file.write_text((CASES / "mixer_core_small.sp").read_text())
    with pytest.raises(nf_bench.BenchError, match="pad_rf"):
        nf_bench.load_design(cells_file, tmp_path)


# DECKS

def common_lines(temp_c):
    hold = noise.source_hold_dtemp(temp_c)
    top_text = netlist.split_top(netlist.subckt((CASES / "top_small.sp").read_text(), "mote_quad"))[0]

    def common(rf_source, lo):
        return nf_bench.bench_lines("header.spice", "cells.spice", "board.sp", top_text, hold, rf_source, lo)

    return common


def test_bench_holds_the_source_resistor_at_290k():
    lines = common_lines(85.0)("dc 0 ac 1", "Xlo lop lon 0 lo_static")
    assert "Rsrc rf_s rf_b 50 dtemp=-68.15" in lines
    assert "Xlg rf_b rfin board_lg" in lines


def test_gain_deck_tone_level_and_saves(tmp_path):
    text, vemf = nf_bench.gain_deck(common_lines(27.0), mixer_map(), tmp_path)
    assert vemf == pytest.approx(2 * math.sqrt(2 * 50 * 1e-9))
    assert re.search(r"(?m)^Vrf rf_s 0 dc 0 sin\(0 0\.000632455\d* 2\.448e\+09\)$", text)
    assert "Xlo lop lon 0 lo_src flo=2.438e+09" in text
    assert re.search(r"(?m)^tran 5p 2e-07 0 5p$", text)
    assert ".save v(ifp) v(ifn) v(xnf.xcore.qb) v(xnf.xcore.qa)" in text


def test_rf_noise_deck_freezes_hard_on_and_takes_both_sidebands(tmp_path):
    text = nf_bench.rf_noise_deck(common_lines(27.0), tmp_path)
    assert "alter vbp dc=0.15" in text and "alter vbn dc=0.15" in text
    sweeps = re.findall(r"(?m)^noise v\(ifp,ifn\) vrf lin 2 (\S+) (\S+) 1$", text)
    assert [(float(low), float(high)) for low, high in sweeps] == [
        (2.437e9, 2.439e9), (3 * 2.438e9 - 1e6, 3 * 2.438e9 + 1e6), (5 * 2.438e9 - 1e6, 5 * 2.438e9 + 1e6)]
    assert "Xlo lop lon 0 lo_static" in text
    assert re.search(r"(?m)^Iz ifn ifp dc 0 ac 0$", text)
    noise_end = text.rindex("noise v(ifp,ifn)")
    assert noise_end < text.index("alter @vrf[acmag] = 0") < text.index("alter @iz[acmag] = 1") < text.index("ac lin 1")
    points = [float(value) for value in re.findall(r"(?m)^ac lin 1 (\S+) \1$", text)]
    assert points == pytest.approx([h * 2.438e9 + side * 1e6 for h in (1, 3, 5) for side in (-1, 1)])


def test_if_noise_deck_sets_each_phase(tmp_path):
    levels = [0.2, -0.05, 0.0]
    text = nf_bench.if_noise_deck(common_lines(27.0), mixer_map(), levels, tmp_path)
    first = re.findall(r"(?m)^alter vbp dc=(\S+)$", text)
    assert [float(value) for value in first if value != "$&half"] == [0.1, -0.025, 0.0]
    assert text.count("noise v(ifp,ifn) vrf lin 1 1000000 1000000 1") == 3
    assert "let nf_base_02 = v(xnf.xcore.qb) - v(xnf.xcore.qa)" in text


# FIGURES

F_LO, F_IF = 2.438e9, 10e6


def gain_run(folder, first_gain, second_gain):
    vemf = 2 * fourier.available_amplitude(-60)
    t = np.union1d(np.linspace(0, 2 / F_IF, 80001), [1 / F_IF])
    amplitude = np.where(t < 1 / F_IF, first_gain, second_gain) * vemf / 2
    vif = amplitude * np.cos(2 * np.pi * F_IF * t + 0.4)
    # a trapezoid LO at the bases, 70% of the period high on bp, and a base mean that creeps up
    phase = (t * F_LO) % 1.0
    square = np.interp(phase, [0, 0.05, 0.65, 0.75, 1.0], [-0.2, 0.2, 0.2, -0.2, -0.2])
    creep = 1e-3 * t / (2 / F_IF)
    mapped = mixer_map()
    write_raw(folder / "nf_gain.raw", "Transient Analysis", {
        "time": t, "v(ifp)": 1.0 + vif / 2, "v(ifn)": 1.0 - vif / 2,
        f"v(xnf.xcore.{mapped.base_p})": 0.96 + creep + square / 2, f"v(xnf.xcore.{mapped.base_n})": 0.96 + creep - square / 2})
    return nf_bench.gain_figures(folder, vemf, mapped), vemf


def test_gain_figures_use_the_second_period_and_the_base_waveform(tmp_path):
    figures, vemf = gain_run(tmp_path, first_gain=7.0, second_gain=14.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(14.0), abs=1e-3)
    assert figures["gain_first_db"] == pytest.approx(20 * math.log10(7.0), abs=0.01)
    assert figures["gain"] == pytest.approx(7.0, rel=1e-3)
    assert figures["base_drift"] == pytest.approx(0.5e-3, rel=1e-3)
    levels, weights = figures["levels"], figures["weights"]
    assert len(levels) == 32 and weights.sum() == pytest.approx(1.0)
    high = weights[levels > 0.19].sum()
    low = weights[levels < -0.19].sum()
    assert high == pytest.approx(0.6, abs=0.02)
    assert low == pytest.approx(0.25, abs=0.02)


def test_gain_figures_reject_a_short_run(tmp_path):
    write_raw(tmp_path / "nf_gain.raw", "Transient Analysis", {"time": np.linspace(0, 1e-7, 11), "v(ifp)": np.zeros(11)})
    with pytest.raises(nf_bench.BenchError, match="stopped"):
        nf_bench.gain_figures(tmp_path, 1e-3, mixer_map())


def write_noise(path, frequencies, generators, total):
    columns = {"frequency": np.array(frequencies, dtype=float)}
    for name, values in generators.items():
        columns[f"onoise_{name}"] = np.sqrt(np.array(values, dtype=float))
    columns["onoise_spectrum"] = np.sqrt(np.array(total, dtype=float))
    write_raw(path, "Noise Spectral Density Curves", columns)


def test_if_spectra_leave_out_the_rf_path_and_read_the_bases(tmp_path):
    mapped, cell_of = mixer_map(), cells()
    generators = {"n.xnf.xcore.xm3.nsg13_lv_nmos": [1e-15], "q.xnf.xcore.xq1.qnpn13g2": [2e-19],
                  "n.xnf.xcore.xrl1.nr1": [3e-18], "r.xnf.xxfmr.rsa": [5e-19], "r.xload.r1": [1e-19],
                  "n.xnf.xcore.xml2.nsg13_lv_nmos": [1e-19]}
    write_noise(tmp_path / "nf_if_00.raw", [1e6], generators, [1e-15])
    write_noise(tmp_path / "nf_if_01.raw", [1e6], {**generators, "q.xnf.xcore.xq1.qnpn13g2": [9e-19]}, [1e-15])
    log = "nf_base_00 = 2.000000e-01\nnf_base_01 = -1.000000e-02\n"
    psd, achieved = nf_bench.if_spectra(tmp_path, log, lambda name: nf_bench.classify(name, cell_of, mapped), [0.2, -0.01])
    assert psd == pytest.approx([3.4e-18, 4.1e-18])
    assert achieved == pytest.approx([0.2, -0.01])
    with pytest.raises(nf_bench.BenchError, match="phase 1"):
        nf_bench.if_spectra(tmp_path, log.split("\n")[0], lambda name: nf_bench.classify(name, cell_of, mapped), [0.2, -0.01])


def test_if_spectra_fail_when_a_group_finds_nothing(tmp_path):
    mapped, cell_of = mixer_map(), cells()
    generators = {"q.xnf.xcore.xq1.qnpn13g2": [2e-19], "n.xnf.xcore.xml2.nsg13_lv_nmos": [1e-19]}
    write_noise(tmp_path / "nf_if_00.raw", [1e6], generators, [1e-15])
    with pytest.raises(nf_bench.BenchError, match="loads"):
        nf_bench.if_spectra(tmp_path, "nf_base_00 = 0.2\n", lambda name: nf_bench.classify(name, cell_of, mapped), [0.2])


def test_require_groups_names_the_missing_one():
    nf_bench.require_groups({"source": 1.0, "cg": 0.0}, ("source", "cg"), "here")
    with pytest.raises(nf_bench.BenchError, match="here holds no noise generator of cg"):
        nf_bench.require_groups({"source": 1.0}, ("source", "cg"), "here")


def write_impedance(path, frequency, vp, vn):
    lines = ["Title: test", "Date: today", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 3",
             "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency", "\t1\tv(ifp)\tvoltage", "\t2\tv(ifn)\tvoltage",
             "Values:", f" 0\t{frequency:.15e},0.000000000000000e+00",
             f"\t{vp.real:.15e},{vp.imag:.15e}", f"\t{vn.real:.15e},{vn.imag:.15e}"]
    path.write_text("\n".join(lines) + "\n")


def write_impedances(folder, magnitudes):
    """One .ac point a sideband; magnitudes: {harmonic: (low, high)} of the differential impedance."""
    for harmonic, pair in magnitudes.items():
        for side, magnitude, frequency in zip(("low", "high"), pair, (harmonic * F_LO - 1e6, harmonic * F_LO + 1e6)):
            write_impedance(folder / f"nf_z_{harmonic}_{side}.raw", frequency, complex(0.3, 0.4) * magnitude, complex(-0.3, -0.4) * magnitude)


def test_rf_bands_need_both_sidebands(tmp_path):
    for harmonic in noise.HARMONICS:
        write_noise(tmp_path / f"nf_rf_{harmonic}.raw", [harmonic * F_LO - 1e6, harmonic * F_LO + 1e6],
                    {"rsrc": [4e-18, 4e-18], "r.xlg.r1": [1e-18, 1e-18]}, [5e-18, 5e-18])
    write_impedances(tmp_path, {1: (100.0, 100.0), 3: (100.0, 100.0), 5: (100.0, 100.0)})
    bands = nf_bench.rf_bands(tmp_path, lambda name: nf_bench.classify(name, cells(), mixer_map()))
    assert bands[3] == pytest.approx({"source": 8e-22, "lg": 2e-22})
    assert noise.rf_noise_factor(bands, ("source", "lg")) == pytest.approx((1 + 1 / 9 + 1 / 25) * 10 / 8)
    write_noise(tmp_path / "nf_rf_5.raw", [5 * F_LO], {"rsrc": [4e-18]}, [4e-18])
    with pytest.raises(nf_bench.BenchError, match="two sidebands"):
        nf_bench.rf_bands(tmp_path, lambda name: nf_bench.classify(name, cells(), mixer_map()))


def test_rf_bands_undo_the_roll_off_of_the_harmonic_bands(tmp_path):
    # the same current in every band, read through an output impedance that halves at 3 f_LO and
    # falls to a quarter at 5 f_LO: the bands must come back equal, as currents
    impedance = {1: (200.0, 200.0), 3: (100.0, 100.0), 5: (50.0, 50.0)}
    for harmonic, (low, high) in impedance.items():
        write_noise(tmp_path / f"nf_rf_{harmonic}.raw", [harmonic * F_LO - 1e6, harmonic * F_LO + 1e6],
                    {"rsrc": [1e-20 * low ** 2, 1e-20 * high ** 2], "r.xlg.r1": [3e-21 * low ** 2, 3e-21 * high ** 2]},
                    [1.3e-20 * low ** 2, 1.3e-20 * high ** 2])
    write_impedances(tmp_path, impedance)
    bands = nf_bench.rf_bands(tmp_path, lambda name: nf_bench.classify(name, cells(), mixer_map()))
    for harmonic in noise.HARMONICS:
        assert bands[harmonic] == pytest.approx({"source": 2e-20, "lg": 6e-21})
    assert noise.rf_noise_factor(bands, ("source", "lg")) == pytest.approx((1 + 1 / 9 + 1 / 25) * 1.3)
    # the sidebands keep their own impedance: swapped, the low sideband counts four times, the high once
    write_impedances(tmp_path, {1: (200.0, 200.0), 3: (50.0, 100.0), 5: (50.0, 50.0)})
    assert nf_bench.rf_bands(tmp_path, lambda name: nf_bench.classify(name, cells(), mixer_map()))[3]["source"] == pytest.approx(5e-20)
    write_impedances(tmp_path, {1: (200.0, 200.0), 3: (100.0, 50.0), 5: (50.0, 50.0)})
    assert nf_bench.rf_bands(tmp_path, lambda name: nf_bench.classify(name, cells(), mixer_map()))[3]["source"] == pytest.approx(5e-20)


def test_rf_bands_fail_without_the_impedance_runs(tmp_path):
    for harmonic in noise.HARMONICS:
        write_noise(tmp_path / f"nf_rf_{harmonic}.raw", [harmonic * F_LO - 1e6, harmonic * F_LO + 1e6],
                    {"rsrc": [4e-18, 4e-18]}, [4e-18, 4e-18])
    write_impedances(tmp_path, {1: (100.0, 100.0), 3: (100.0, 100.0)})
    with pytest.raises(rawfile.RawFormatError, match="nf_z_5_low.raw"):
        nf_bench.rf_bands(tmp_path, lambda name: nf_bench.classify(name, cells(), mixer_map()))
    (tmp_path / "nf_z_5_low.raw").write_text("Title: test\nnot a rawfile\n")
    (tmp_path / "nf_z_5_high.raw").write_text("")
    with pytest.raises(rawfile.RawFormatError):
        nf_bench.rf_bands(tmp_path, lambda name: nf_bench.classify(name, cells(), mixer_map()))


def test_shares_add_up_to_the_noise_figure_in_chain_order():
    rf_shares = {"source": 1.0, "lg": 0.15, "pad": 0.05, "lna": 0.3, "xfmr": 0.02, "cg": 0.08}
    steps = nf_bench.shares_db(rf_shares, 0.4)
    assert sum(steps.values()) == pytest.approx(10 * math.log10(2.0))
    assert steps["source"] == pytest.approx(0.0, abs=1e-12)
    assert steps["lg"] == pytest.approx(10 * math.log10(1.15))
    assert steps["if"] == pytest.approx(10 * math.log10(2.0 / 1.6))
    swapped = nf_bench.shares_db({**rf_shares, "lg": 0.05, "pad": 0.15}, 0.4)
    assert swapped["lg"] == pytest.approx(10 * math.log10(1.05))
    assert swapped["pad"] == pytest.approx(10 * math.log10(1.2 / 1.05))


def test_frozen_decks_carry_the_nodesets(tmp_path):
    nodesets = [".nodeset v(ifp)=0.98"]
    assert ".nodeset v(ifp)=0.98" in nf_bench.rf_noise_deck(common_lines(27.0), tmp_path, nodesets)
    assert ".nodeset v(ifp)=0.98" in nf_bench.if_noise_deck(common_lines(27.0), mixer_map(), [0.1], tmp_path, nodesets)
    gain, _ = nf_bench.gain_deck(common_lines(27.0), mixer_map(), tmp_path, nodesets)
    assert ".nodeset v(ifp)=0.98" in gain


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_failed_simulation_stops_the_bench(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = {**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)}
    good = "good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    assert "v(a) = 1" in nf_bench.finish(nf_bench.start(good, "good", tmp_path, env), tmp_path)
    bad = "bad deck\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(nf_bench.BenchError, match="bad.sp"):
        nf_bench.finish(nf_bench.start(bad, "bad", tmp_path, env), tmp_path)


def test_main_refuses_an_unknown_option():
    assert nf_bench.main(["--fast"]) == 2
