import math
from pathlib import Path

import numpy as np
import pytest

from measure import netlist, overload
from measure.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
FIF, VEMF, T1, TW = 2e6, 632.5e-6, 0.5e-6, 0.5e-6
JUNCTIONS = {"bp-ifp": ("v(xdut.xcore.bp)", "v(ifp)"), "bn-ifn": ("v(xdut.xcore.bn)", "v(ifn)"),
             "bn-ifp": ("v(xdut.xcore.bn)", "v(ifp)"), "bp-ifn": ("v(xdut.xcore.bp)", "v(ifn)")}


def write_run(folder, vif, vbp=None, vbn=None, stop=T1 + TW, vemf=VEMF):
    """One level's files as the deck writes them: overload.params and overload.dat."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.sort(np.concatenate([np.linspace(0, stop, 40001), np.random.default_rng(3).uniform(0, stop, 4000)]))
    diff = vif(t)
    vbp = np.full_like(t, 0.98) if vbp is None else vbp(t)
    vbn = np.full_like(t, 0.98) if vbn is None else vbn(t)
    columns = {"time": t, "v(ifp)": 0.9 + diff / 2, "v(ifn)": 0.9 - diff / 2, "v(xdut.xcore.bp)": vbp, "v(xdut.xcore.bn)": vbn}
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    (folder / "overload.dat").write_text("\n".join([" ".join(names)] + [" ".join(f"{v:.12e}" for v in row) for row in rows]) + "\n")
    (folder / "overload.params").write_text(
        f"fif = {FIF:.10e}\nflo = 2.438e9\nvemf = {vemf:.10e}\npav_dbm = -6.0e+01\nt1 = {T1:.10e}\ntw = {TW:.10e}\n")
    return folder


def sine(gain, vemf=VEMF, clip=None):
    def wave(t):
        y = gain * vemf / 2 * np.sin(2 * np.pi * FIF * t + 0.4)
        return y if clip is None else np.clip(y, -clip, clip)
    return wave


def test_known_sine_gives_its_gain_and_no_compression(tmp_path):
    small = overload.level_figures(write_run(tmp_path / "m60", sine(14.0)), JUNCTIONS)
    large = overload.level_figures(write_run(tmp_path / "m30", sine(14.0, vemf=1000 * VEMF), vemf=1000 * VEMF), JUNCTIONS)
    assert small["gain_db"] == pytest.approx(20 * math.log10(14.0), abs=0.01)
    assert small["gain_before_db"] == pytest.approx(20 * math.log10(14.0), abs=0.01)
    figures, lines = overload.record({-60.0: small, -30.0: large})
    assert figures["compression_db_m30"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_db_m60"] == pytest.approx(22.92, abs=0.01)
    assert not any("FAILED" in line for line in lines)


def test_clipped_sine_compresses_by_the_clipped_fundamental(tmp_path):
    # a sine clipped at half its peak keeps (2/pi)(pi/6 + sin(pi/6) cos(pi/6)) of its fundamental: 4.31 dB down
    peak = 14.0 * 1000 * VEMF / 2
    small = overload.level_figures(write_run(tmp_path / "m60", sine(14.0)), JUNCTIONS)
    clipped = overload.level_figures(write_run(tmp_path / "m20", sine(14.0, 1000 * VEMF, clip=peak / 2), vemf=1000 * VEMF), JUNCTIONS)
    kept = (2 / math.pi) * (math.pi / 6 + math.sin(math.pi / 6) * math.cos(math.pi / 6))
    figures, _ = overload.record({-60.0: small, -20.0: clipped})
    assert figures["compression_db_m20"] == pytest.approx(-20 * math.log10(kept), abs=0.02)
    assert figures["compression_db_m20"] > 4.0
    # its third harmonic: (4/pi)(sin(2a)/4 - sin(4a)/8 + sin(a) cos(3a)/3) of the peak, 12.9 dB under the fundamental
    alpha = math.pi / 6
    third = (4 / math.pi) * (math.sin(2 * alpha) / 4 - math.sin(4 * alpha) / 8 + math.sin(alpha) * math.cos(3 * alpha) / 3)
    assert figures["if_h3_dbc_m20"] == pytest.approx(20 * math.log10(third / kept), abs=0.05)
    assert figures["if_h3_dbc_m60"] < -80


def test_the_if_mean_drift_is_the_window_less_the_one_before(tmp_path):
    step = sine(10.0)
    folder = write_run(tmp_path / "m30", lambda t: step(t) + np.where(t < T1, 0.0, 3e-3))
    figures = overload.level_figures(folder, JUNCTIONS)
    assert figures["if_mean_drift_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["if_cm_drift_mv"] == pytest.approx(0.0, abs=0.02)


def test_the_common_mean_drift_follows_both_collectors(tmp_path):
    folder = write_run(tmp_path / "m20", sine(10.0))
    table = (folder / "overload.dat").read_text().splitlines()
    rows = [table[0]]
    for line in table[1:]:
        t, ifp, ifn, *rest = (float(word) for word in line.split())
        fall = -0.1 if t >= T1 else 0.0
        rows.append(" ".join(f"{v:.12e}" for v in (t, ifp + fall, ifn + fall, *rest)))
    (folder / "overload.dat").write_text("\n".join(rows) + "\n")
    figures = overload.level_figures(folder, JUNCTIONS)
    assert figures["if_cm_drift_mv"] == pytest.approx(-100.0, abs=0.2)
    assert figures["if_mean_drift_mv"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("high,low", [("bp", "bn"), ("bn", "bp")])
def test_worst_junction_is_picked_in_either_order(tmp_path, high, low):
    # the IF swings 0.2 V peak about 0.9 V: the base high over the lower collector wins
    bases = {high: lambda t: np.full_like(t, 1.25), low: lambda t: np.full_like(t, 1.0)}
    folder = write_run(tmp_path / high, lambda t: 0.4 * np.sin(2 * np.pi * FIF * t), vbp=bases["bp"], vbn=bases["bn"])
    figures = overload.level_figures(folder, JUNCTIONS)
    assert figures["vbc_max_v"] == pytest.approx(1.25 - 0.7, abs=1e-4)
    assert figures["worst_junction"].startswith(high + "-")


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_worst_junction_ignores_peaks_outside_the_window(order):
    t = np.linspace(0, 1e-6, 10001)
    waves = {"a": np.where(t < T1, 0.9, 0.2), "b": np.full_like(t, 0.45), "c": np.where(t > 0.8e-6, 0.5, 0.1)}
    label, worst = overload.worst_junction(t, {name: waves[name] for name in order}, T1, T1 + TW)
    assert (label, worst) == ("c", pytest.approx(0.5))


def test_failed_level_gives_no_figure_and_a_failed_reference_no_compression(tmp_path):
    good = overload.level_figures(write_run(tmp_path / "m30", sine(10.0)), JUNCTIONS)
    figures, lines = overload.record({-60.0: good, -30.0: good, -20.0: "ngspice failed: timestep too small"})
    assert not any(name.endswith("_m20") for name in figures)
    assert figures["compression_db_m30"] == 0.0
    assert any(line.startswith("-20 dBm: FAILED") for line in lines)
    figures, lines = overload.record({-60.0: "ngspice failed", -30.0: good})
    assert "compression_db_m30" not in figures and "gain_db_m30" in figures
    assert any("reference failed" in line for line in lines)


def test_missing_garbled_and_short_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        overload.level_figures(tmp_path, JUNCTIONS)
    folder = write_run(tmp_path / "garbled", sine(10.0))
    (folder / "overload.dat").write_text((CASES / "overload_garbled.dat").read_text())
    with pytest.raises(ValueError, match="not a number"):
        overload.level_figures(folder, JUNCTIONS)
    short = write_run(tmp_path / "short", sine(10.0), stop=0.9e-6)
    with pytest.raises(ValueError, match="before the window's end"):
        overload.level_figures(short, JUNCTIONS)
    unsaved = dict(JUNCTIONS, **{"bq-ifp": ("v(xdut.xcore.bq)", "v(ifp)")})
    with pytest.raises(KeyError, match="no column"):
        overload.level_figures(write_run(tmp_path / "plain", sine(10.0)), unsaved)


def test_level_is_set_once_in_the_deck():
    deck = (Path(__file__).parent.parent / "benches" / "overload.sp").read_text()
    assert ".param flo=2.438e9 fif=2e6 pav_dbm=-20\n" in overload.at_level(deck, -20.0)
    with pytest.raises(BenchError):
        overload.at_level(deck + ".param pav_dbm=-30\n", -20.0)
    assert overload.level_tag(-20.0) == "m20"


TOP = """.subckt mote_quad rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias vss
Xcore sp sn ifp ifn lop lon vg_cg vbq vbq ib_lo en_mix vdd_mix vdd_lo vss mixer_core
.ends mote_quad"""
DUT = "rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0".split()


def test_quad_junctions_follow_the_nets_of_the_core():
    core = netlist.subckt((CASES / "mixer_core_extracted.sp").read_text(), "mixer_core")
    junctions = overload.quad_junctions(core, netlist.subckt(TOP, "mote_quad"), DUT)
    assert junctions == {"bn-ifn": ("v(xdut.xcore.bn)", "v(ifn)"), "bn-ifp": ("v(xdut.xcore.bn)", "v(ifp)"),
                         "bp-ifn": ("v(xdut.xcore.bp)", "v(ifn)"), "bp-ifp": ("v(xdut.xcore.bp)", "v(ifp)")}


def test_quad_junctions_refuse_collectors_off_the_ports():
    # here the collectors reach ifp and ifn through straps, so v(ifp) would not be the collector
    core = netlist.subckt((CASES / "mixer_core_small.sp").read_text(), "mixer_core")
    with pytest.raises(BenchError, match="inner net"):
        overload.quad_junctions(core, netlist.subckt(TOP, "mote_quad"), DUT)
