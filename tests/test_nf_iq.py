import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import fourier, netlist, nf_iq, noise
from test_nf_bench import write_noise, write_raw

CASES = Path(__file__).parent / "cases"
F_LO, F_IF = 2.438e9, 10e6


def top():
    return netlist.subckt((CASES / "top_iq_nf.sp").read_text(), "mote_quad_iq")


def mixer_map():
    return netlist.map_mixer(netlist.subckt((CASES / "mixer_core_small.sp").read_text(), "mixer_core"))


def design():
    text, cell_of, core_of = nf_iq.split_top(top())
    return text, cell_of, core_of, mixer_map()


# THE SPLIT TOP

def test_split_top_gives_each_core_its_own_base_ports():
    text, cell_of, core_of = nf_iq.split_top(top())
    assert core_of == {"i": "xcorei", "q": "xcoreq"}
    split = netlist.subckt(text, "nf_top_iq")
    assert split.ports == [*nf_iq.TOP_PORTS, "nf_vbp_i", "nf_vbn_i", "nf_vbp_q", "nf_vbn_q", "vbq"]
    cores = {item.name: item.nodes for item in split.instances() if item.model == "mixer_core"}
    assert cores["xcorei"][7:9] == ["nf_vbp_i", "nf_vbn_i"] and cores["xcorei"][2:4] == ["ifip", "ifin"]
    assert cores["xcoreq"][7:9] == ["nf_vbp_q", "nf_vbn_q"] and cores["xcoreq"][2:4] == ["ifqp", "ifqn"]
    assert cell_of["xdiv"] == "lo_div" and cell_of["xbias"] == "bias_iq"


@pytest.mark.parametrize("old, new, match", [
    ("Xcoreq sp sn ifqp ifqn", "Xcoreq sp sn ifip ifin", "drive ifip ifin"),
    ("loqp loqn vg_cg vbq vbq ib_lo2", "loqp loqn vg_cg vbq vbx ib_lo2", "not one net"),
    ("Xbias iref", "Xbias2 iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdd_bias vss bias\nXbias iref", "outside the leaf list"),
])
def test_split_top_refuses_a_top_it_cannot_split(old, new, match):
    text = (CASES / "top_iq_nf.sp").read_text().replace(old, new)
    with pytest.raises(nf_iq.BenchError, match=match):
        nf_iq.split_top(netlist.subckt(text, "mote_quad_iq"))


def test_split_top_refuses_the_single_core_top():
    with pytest.raises(nf_iq.BenchError, match="ports"):
        nf_iq.split_top(netlist.subckt((CASES / "top_small.sp").read_text(), "mote_quad"))


# GROUPS BY PATH

@pytest.mark.parametrize("name, group_i, group_q", [
    ("rsrc", "source", "source"),
    ("r.xlg.r1", "lg", "lg"),
    ("r.xloadi.r1", "loads", "loads_other"),
    ("r.xloadq.r2", "loads_other", "loads"),
    ("r.xlo.rp", "lo_source", "lo_source"),
    ("n.xnf.xcorei.xm3.nsg13_lv_nmos", "cg", "cg_other"),
    ("n.xnf.xcoreq.xrg4.nr1", "cg_other", "cg"),
    ("q.xnf.xcorei.xq2.qnpn13g2", "quad", "quad_other"),
    ("n.xnf.xcoreq.xrl1.nr1", "loads_other", "loads"),
    ("n.xnf.xcorei.xml2.nsg13_lv_nmos", "lo_buffer", "lo_buffer_other"),
    ("n.xnf.xdiv.xmt1a.nsg13_lv_nmos", "divider", "divider"),
    ("n.xnf.xbias.xmr.nsg13_lv_nmos", "bias", "bias"),
    ("r.xnf.rwire", "top", "top"),
])
def test_generators_fall_in_their_groups_for_each_path(name, group_i, group_q):
    _, cell_of, core_of, mapped = design()
    assert nf_iq.classify(name, "i", cell_of, core_of, mapped) == group_i
    assert nf_iq.classify(name, "q", cell_of, core_of, mapped) == group_q


def test_the_other_cores_cg_pair_is_on_the_rf_path():
    assert set(nf_iq.RF_PATH) == {"source", "lg", "pad", "lna", "xfmr", "cg", "cg_other"}


# DECKS

def common(rf_source, lo):
    text = nf_iq.split_top(top())[0]
    return nf_iq.bench_lines("header.spice", "cells.spice", "board.sp", text, noise.source_hold_dtemp(27.0), rf_source, lo)


def test_gain_deck_runs_the_2f_lo_through_the_divider_and_saves_both_paths(tmp_path):
    _, _, core_of, mapped = design()
    text, vemf = nf_iq.gain_deck(common, mapped, core_of, tmp_path, [".nodeset v(ifip)=0.98"])
    assert "Xlo lo2p lo2n 0 lo_src flo=4.876e+09" in text
    assert re.search(r"(?m)^Vrf rf_s 0 dc 0 sin\(0 0\.000632455\d* 2\.448e\+09\)$", text)
    assert ".save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xnf.xcorei.qb) v(xnf.xcorei.qa) v(xnf.xcoreq.qb) v(xnf.xcoreq.qa)" in text
    assert re.search(r"(?m)^xnf rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 "
                     r"nf_vbp_i nf_vbn_i nf_vbp_q nf_vbn_q nf_vbq nf_top_iq$", text)
    assert "Xloadi ifip ifin 0 if_load" in text and "Xloadq ifqp ifqn 0 if_load" in text
    assert ".nodeset v(ifip)=0.98" in text


def test_rf_noise_deck_freezes_both_quads_and_reads_each_path(tmp_path):
    text = nf_iq.rf_noise_deck(common, tmp_path)
    for source in ("vbpi", "vbni", "vbpq", "vbnq"):
        assert f"alter {source} dc=0.15" in text
    for plus, minus in (("ifip", "ifin"), ("ifqp", "ifqn")):
        sweeps = re.findall(rf"(?m)^noise v\({plus},{minus}\) vrf lin 2 (\S+) (\S+) 1$", text)
        assert [float(value) for pair in sweeps for value in pair] == pytest.approx(
            [h * F_LO + side * 1e6 for h in (1, 3, 5) for side in (-1, 1)])
    # each path's impedance with its own test current alone, after the noise runs
    assert re.search(r"(?m)^Izi ifin ifip dc 0 ac 0$", text) and re.search(r"(?m)^Izq ifqn ifqp dc 0 ac 0$", text)
    settings = re.findall(r"(?m)^alter @iz([iq])\[acmag\] = ([01])$", text)
    assert settings == [("i", "1"), ("q", "0"), ("i", "0"), ("q", "1")]
    assert text.rindex("noise v(") < text.index("alter @vrf[acmag] = 0") < text.index("alter @izi[acmag] = 1")
    z_q = text.index("alter @izq[acmag] = 1")
    assert re.findall(r"(?m)^write \S+nf_z_(\w+)_low\.raw", text[z_q:]) == ["q_1", "q_3", "q_5"]
    assert "Xlo lo2p lo2n 0 lo_static" in text


def test_if_noise_deck_freezes_both_quads_at_each_phase(tmp_path):
    _, _, core_of, mapped = design()
    levels = {"i": [0.2, -0.05], "q": [0.0, 0.18]}
    text = nf_iq.if_noise_deck(common, mapped, core_of, levels, tmp_path)
    first = [float(value) for value in re.findall(r"(?m)^alter vbpq dc=(\S+)$", text) if not value.startswith("$")]
    assert first == [0.0, 0.09]
    assert "let nf_base_q_01 = v(xnf.xcoreq.qb) - v(xnf.xcoreq.qa)" in text
    assert text.count("noise v(ifip,ifin) vrf lin 1 1000000 1000000 1") == 2
    assert text.count("noise v(ifqp,ifqn) vrf lin 1 1000000 1000000 1") == 2
    with pytest.raises(nf_iq.BenchError):
        nf_iq.if_noise_deck(common, mapped, core_of, {"i": [0.2], "q": [0.1, 0.2]}, tmp_path)


# FIGURES

def gain_run(folder, gain_i, gain_q, duty_i=0.6, duty_q=0.5):
    vemf = 2 * fourier.available_amplitude(-60)
    t = np.linspace(0, 2 / F_IF, 80001)
    w = 2 * np.pi * F_IF * t
    vi = gain_i * vemf / 2 * np.cos(w + 0.4)
    vq = gain_q * vemf / 2 * np.cos(w + 0.4 + math.pi / 2)
    phase = (t * F_LO) % 1.0

    def square(duty, shift):
        return np.interp((phase - shift) % 1.0, [0, 0.05, duty + 0.05, duty + 0.15, 1.0], [-0.2, 0.2, 0.2, -0.2, -0.2])

    _, _, core_of, mapped = design()
    columns = {"time": t, "v(ifip)": 1 + vi / 2, "v(ifin)": 1 - vi / 2, "v(ifqp)": 1 + vq / 2, "v(ifqn)": 1 - vq / 2}
    for path, duty, shift in (("i", duty_i, 0.0), ("q", duty_q, 0.25)):
        plus, minus = nf_iq.bases(mapped, core_of, path)
        columns[plus] = 0.96 + square(duty, shift) / 2
        columns[minus] = 0.96 - square(duty, shift) / 2
    write_raw(folder / "nf_gain.raw", "Transient Analysis", columns)
    return nf_iq.gain_figures(folder, vemf, mapped, core_of), vemf


def test_gain_figures_read_each_path_and_its_own_bases(tmp_path):
    figures, _ = gain_run(tmp_path, 5.0, 8.0)
    assert figures["i"]["gain_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-3)
    assert figures["q"]["gain_db"] == pytest.approx(20 * math.log10(8.0), abs=1e-3)
    assert figures["q"]["gain"] == pytest.approx(4.0, rel=1e-3)
    high_i = figures["i"]["weights"][figures["i"]["levels"] > 0.19].sum()
    high_q = figures["q"]["weights"][figures["q"]["levels"] > 0.19].sum()
    assert high_i == pytest.approx(0.6, abs=0.02)
    assert high_q == pytest.approx(0.5, abs=0.02)
    # both paths are sampled at the same instants, so Q's quarter-period delay shows in the levels
    turn = np.exp(-2j * np.pi * np.arange(32) / 32)
    shift = np.angle(np.dot(figures["q"]["levels"], turn) / np.dot(figures["i"]["levels"], turn), deg=True)
    assert shift == pytest.approx(-90.0 + 0.05 * 360, abs=3.0)


def write_impedances(folder, path, magnitude):
    plus, minus = nf_iq.PATHS[path]
    for harmonic in noise.HARMONICS:
        for side, frequency in zip(("low", "high"), (harmonic * F_LO - 1e6, harmonic * F_LO + 1e6)):
            vp, vn = complex(0.3, 0.4) * magnitude, complex(-0.3, -0.4) * magnitude
            lines = ["Title: test", "Date: today", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 3",
                     "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency", f"\t1\tv({plus})\tvoltage", f"\t2\tv({minus})\tvoltage",
                     "Values:", f" 0\t{frequency:.15e},0.000000000000000e+00",
                     f"\t{vp.real:.15e},{vp.imag:.15e}", f"\t{vn.real:.15e},{vn.imag:.15e}"]
            (folder / f"nf_z_{path}_{harmonic}_{side}.raw").write_text("\n".join(lines) + "\n")


def runs(folder, path, other_cg, quad, levels=(0.2, -0.2)):
    """The RF and IF records of one path: the source and the other core's CG pair at RF, the quad
    and loads at IF (the other core's quad too, which counts at IF)."""
    for harmonic in noise.HARMONICS:
        write_noise(folder / f"nf_rf_{path}_{harmonic}.raw", [harmonic * F_LO - 1e6, harmonic * F_LO + 1e6],
                    {"rsrc": [4e-16, 4e-16], "r.xlg.r1": [1e-16, 1e-16], "r.xnf.xpad.rsub": [1e-18, 1e-18],
                     "n.xnf.xlna.xm1.nsg13_lv_nmos": [1e-18, 1e-18], "r.xnf.xxfmr.rsa": [1e-18, 1e-18],
                     f"n.xnf.xcore{path}.xm3.nsg13_lv_nmos": [1e-18, 1e-18],
                     f"n.xnf.xcore{'q' if path == 'i' else 'i'}.xm3.nsg13_lv_nmos": [other_cg, other_cg]}, [1e-15, 1e-15])
    write_impedances(folder, path, 100.0)
    log = []
    for phase in range(len(levels)):
        write_noise(folder / f"nf_if_{path}_{phase:02d}.raw", [1e6],
                    {f"q.xnf.xcore{path}.xq1.qnpn13g2": [quad], f"n.xnf.xcore{path}.xrl1.nr1": [1e-18],
                     f"n.xnf.xcore{path}.xml2.nsg13_lv_nmos": [0.0], f"n.xnf.xcore{path}.xm3.nsg13_lv_nmos": [5e-15],
                     f"q.xnf.xcore{'q' if path == 'i' else 'i'}.xq1.qnpn13g2": [2e-18]}, [1e-15])
        log.append(f"nf_base_{path}_{phase:02d} = {levels[phase]}")
    return "\n".join(log) + "\n"


def test_path_estimate_adds_the_other_cg_at_rf_and_leaves_the_own_cg_out_at_if(tmp_path):
    _, cell_of, core_of, mapped = design()
    gain = {"gain": 2.0, "gain_db": 6.02, "gain_first_db": 6.0, "base_drift": 1e-4,
            "levels": np.array([0.2, -0.2]), "weights": np.array([0.5, 0.5])}
    log = runs(tmp_path, "q", other_cg=1e-16, quad=3e-18)
    group = lambda name: nf_iq.classify(name, "q", cell_of, core_of, mapped)  # noqa: E731
    figures = nf_iq.path_estimate(tmp_path, "q", group, gain, log)
    # the currents into a short: every band at |Z| = 100 ohm, the source 4e-20 A^2/Hz a sideband
    f_rf = (1 + 1 / 9 + 1 / 25) * (4e-16 + 1e-16 + 4 * 1e-18 + 1e-16) / 4e-16
    assert figures["nf_f_rf_q"] == pytest.approx(f_rf, rel=1e-6)
    s_if = 1e-18 + 3e-18 + 2e-18
    if_term = s_if / (2 * 4.0 * 4 * noise.BOLTZMANN * 290.0 * 50.0)
    assert figures["nf_if_term_q"] == pytest.approx(if_term, rel=1e-6)
    assert figures["nf_dsb_q_db"] == pytest.approx(10 * math.log10(f_rf + if_term), rel=1e-9)
    assert sum(value for name, value in figures.items() if name.startswith("nf_share_")) == pytest.approx(figures["nf_dsb_q_db"])
    # the other core's CG pair: four times its noise raises F_RF by three of its shares
    more = nf_iq.path_estimate(tmp_path, "q", group, gain, runs(tmp_path, "q", other_cg=4e-16, quad=3e-18))
    assert more["nf_f_rf_q"] - figures["nf_f_rf_q"] == pytest.approx((1 + 1 / 9 + 1 / 25) * 3e-16 / 4e-16, rel=1e-6)


def test_path_estimate_fails_on_a_missing_or_garbled_record(tmp_path):
    _, cell_of, core_of, mapped = design()
    gain = {"gain": 2.0, "gain_db": 6.02, "gain_first_db": 6.0, "base_drift": 1e-4,
            "levels": np.array([0.2, -0.2]), "weights": np.array([0.5, 0.5])}
    group = lambda name: nf_iq.classify(name, "i", cell_of, core_of, mapped)  # noqa: E731
    log = runs(tmp_path, "i", other_cg=1e-16, quad=3e-18)
    with pytest.raises(nf_iq.BenchError, match="phase 1"):
        nf_iq.path_estimate(tmp_path, "i", group, gain, log.split("\n")[0])
    (tmp_path / "nf_if_i_01.raw").write_text("Title: test\ngarbled\n")
    with pytest.raises(noise.NoiseFormatError):
        nf_iq.path_estimate(tmp_path, "i", group, gain, log)
    (tmp_path / "nf_z_i_3_high.raw").unlink()
    with pytest.raises(Exception, match="nf_z_i_3_high"):
        nf_iq.path_estimate(tmp_path, "i", group, gain, log)


def test_main_refuses_an_unknown_option_and_a_missing_environment(monkeypatch, capsys):
    assert nf_iq.main(["--fast"]) == 2
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert nf_iq.main([]) == 1
    assert " = " not in capsys.readouterr().out
