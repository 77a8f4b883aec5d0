import math
from pathlib import Path

import numpy as np
import pytest

from measure import benchpost

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_params(path, **values):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))


def gain_folder(tmp_path, first_gain, second_gain, fif=10e6, flo=2.438e9, vemf=632.5e-6):
    t = np.sort(np.concatenate([np.linspace(0, 2 / fif, 30001), np.random.default_rng(1).uniform(0, 2 / fif, 3000)]))
    amplitude = np.where(t < 1 / fif, first_gain, second_gain) * vemf / 2
    vif = amplitude * np.cos(2 * np.pi * fif * t + 0.3)
    pad = 0.1 * vemf * np.cos(2 * np.pi * (flo + fif) * t)
    write_table(tmp_path / "gain.dat", {"time": t, "v(ifp)": 0.6 + vif / 2, "v(ifn)": 0.6 - vif / 2, "v(xdut.pad)": pad})
    write_params(tmp_path / "gain.params", fif=fif, flo=flo, vemf=vemf)
    return tmp_path


def test_gain_uses_second_period_and_half_emf(tmp_path):
    figures = benchpost.gain(gain_folder(tmp_path, first_gain=5.0, second_gain=15.0))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(15.0), abs=0.01)
    assert figures["gain_first_db"] == pytest.approx(20 * math.log10(5.0), abs=0.05)
    assert figures["gain_pad_db"] == pytest.approx(20 * math.log10(15.0 / 0.2), abs=0.05)


def test_receive_projects_the_last_half_microsecond(tmp_path):
    fif, vemf = 2e6, 632.5e-6
    t = np.linspace(0, 1.5e-6, 60001)
    amplitude = np.where(t < 1.0e-6, 1.0, 12.0) * vemf / 2
    vif = amplitude * np.sin(2 * np.pi * fif * t)
    write_table(tmp_path / "receive.dat", {"time": t, "v(ifp)": vif, "v(ifn)": 0 * t})
    write_params(tmp_path / "receive.params", fif=fif, vemf=vemf)
    figures = benchpost.receive(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(12.0), abs=0.02)
    assert figures["gain_window_before_db"] == pytest.approx(0.0, abs=0.05)


def test_lo_leakage_power(tmp_path):
    flo, t1 = 2.438e9, 60e-9
    tw = 20 / flo
    t = np.linspace(0, t1 + tw + 0.1e-9, 80001)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-70 / 10))
    write_table(tmp_path / "quiescent.dat", {"time": t, "v(rf_b)": amplitude * np.cos(2 * np.pi * flo * t)})
    write_params(tmp_path / "quiescent.params", flo=flo, t1=t1, tw=tw)
    assert benchpost.quiescent(tmp_path)["lo_leak_dbm"] == pytest.approx(-70.0, abs=0.05)


def test_wakeup_judges_every_branch(tmp_path):
    t = np.linspace(0, 2e-6, 4001)
    pin = 1e-3 * (1 - np.exp(-t / 50e-9))
    branch = 20e-6 * (1 - np.exp(-t / 150e-9))
    write_table(tmp_path / "wakeup_final.dat", {"i(vbias)": np.array([1e-3]), "@n.xdut.xbias.xm1[ids]": np.array([20e-6])})
    write_table(tmp_path / "wakeup_enable.dat", {"time": t, "i(vbias)": pin, "@n.xdut.xbias.xm1[ids]": branch})
    figures = benchpost.wakeup(tmp_path)
    assert figures["settle_us"] == pytest.approx(0.15 * math.log(100), rel=2e-3)
    assert figures["supply_settle_us"] == pytest.approx(0.05 * math.log(100), rel=2e-3)


def test_variant_wakeup_adds_the_static_clock_and_judges_only_branches(tmp_path):
    t = np.linspace(0, 3e-6, 6001)
    pin = 1e-3 * (1 - np.exp(-t / 50e-9))
    # named as 'wrdata all' names them, with no v()
    still = {name: np.full_like(t, 1.0) for name in
             ("xdut.loip", "xdut.loin", "xdut.loqp", "xdut.loqn", "ifip", "ifin", "ifqp", "ifqn")}
    # the outputs wake with a step before 1 us: a voltage column is no branch to settle
    still["ifip"] = np.where(t < 0.5e-6, 0.0, 1.0)
    write_table(tmp_path / "wakeup_final.dat", {"i(vbias)": np.array([1e-3])})
    write_table(tmp_path / "wakeup_enable.dat", {"time": t, "i(vbias)": pin, **still})
    figures = benchpost.TOP_BENCHES[("mote_quad_iq", "wakeup")](tmp_path)
    assert figures["settle_us"] == pytest.approx(0.05 * math.log(100), rel=2e-3)
    assert figures["branches"] == 1
    assert figures["static_clock_mv"] == pytest.approx(0.0, abs=1e-9)
    # a divider that runs free: 50 mV p-p a side at 1.2 GHz on the master's outputs
    still["xdut.loin"] = 1.0 - 0.025 * np.sin(2 * np.pi * 1.2e9 * t)
    write_table(tmp_path / "wakeup_enable.dat", {"time": t, "i(vbias)": pin, **still})
    assert benchpost.TOP_BENCHES[("mote_quad_iq", "wakeup")](tmp_path)["static_clock_mv"] > 40
    # a column under both names is ambiguous
    write_table(tmp_path / "wakeup_enable.dat", {"time": t, "i(vbias)": pin, **still, "v(ifqp)": still["ifqp"]})
    with pytest.raises(ValueError, match="both"):
        benchpost.TOP_BENCHES[("mote_quad_iq", "wakeup")](tmp_path)
    # a run without the divider's outputs cannot judge the row
    write_table(tmp_path / "wakeup_enable.dat", {"time": t, "i(vbias)": pin})
    with pytest.raises(KeyError):
        benchpost.TOP_BENCHES[("mote_quad_iq", "wakeup")](tmp_path)


def receive_iq_record(folder, gain_i=6.0, error_db=0.5, error_deg=4.0, late=False):
    """Both IFs from enable: gains reached only after 1 us, Q leading I by 90 deg plus the error."""
    fif, vemf = 2e6, 632.5e-6
    t = np.linspace(0, 1.5e-6, 30001)
    w = 2 * np.pi * fif * t
    ramp = np.where(t < 1.0e-6, 0.5, 1.0) if late else np.ones_like(t)
    vi = ramp * gain_i * vemf / 2 * np.cos(w + 1.0)
    vq = ramp * gain_i * 10 ** (error_db / 20) * vemf / 2 * np.cos(w + 1.0 + math.radians(90 + error_deg))
    write_table(folder / "receive.dat", {"time": t, "v(ifip)": 1.1 + vi / 2, "v(ifin)": 1.1 - vi / 2,
                                         "v(ifqp)": 1.1 + vq / 2, "v(ifqn)": 1.1 - vq / 2})
    write_params(folder / "receive.params", fif=fif, vemf=vemf)


def test_variant_receive_reads_both_paths_after_one_microsecond(tmp_path):
    receive_iq_record(tmp_path, late=True)
    figures = benchpost.TOP_BENCHES[("mote_quad_iq", "receive")](tmp_path)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-3)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(6.0) + 0.5, abs=1e-3)
    assert figures["gain_i_window_before_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(0.5, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(4.0, abs=1e-3)
    g, c = 10 ** (0.5 / 20), math.cos(math.radians(4.0))
    assert figures["irr_db"] == pytest.approx(10 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g)), abs=1e-3)
    receive_iq_record(tmp_path, error_deg=-4.0)
    assert benchpost.TOP_BENCHES[("mote_quad_iq", "receive")](tmp_path)["phase_error_deg"] == pytest.approx(-4.0, abs=1e-3)


def test_variant_receive_fails_without_a_path(tmp_path):
    receive_iq_record(tmp_path)
    lines = (tmp_path / "receive.dat").read_text().splitlines()
    (tmp_path / "receive.dat").write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(KeyError, match="ifqn"):
        benchpost.TOP_BENCHES[("mote_quad_iq", "receive")](tmp_path)
    (tmp_path / "receive.params").unlink()
    with pytest.raises(FileNotFoundError):
        benchpost.TOP_BENCHES[("mote_quad_iq", "receive")](tmp_path)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        benchpost.gain(tmp_path)
    with pytest.raises(ValueError, match="not a number"):
        benchpost.read_table(CASES / "wrdata_garbled.dat")
    with pytest.raises(ValueError, match="not 'name = number'"):
        benchpost.read_params(CASES / "params_garbled.txt")
    write_params(tmp_path / "gain.params", fif=1e7, flo=2.438e9)
    with pytest.raises(KeyError, match="vemf"):
        benchpost.gain(tmp_path)


def test_main_exits_nonzero_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["gain"]) == 1
    assert " = " not in capsys.readouterr().out
    assert benchpost.main(["nosuchbench"]) == 2


def test_wakeup_rejects_a_power_down_reference(tmp_path):
    t = np.linspace(0, 2e-6, 401)
    write_table(tmp_path / "wakeup_final.dat", {"vbias#branch": np.array([-0.2e-6])})
    write_table(tmp_path / "wakeup_enable.dat", {"time": t, "vbias#branch": -0.2e-6 + 0 * t})
    with pytest.raises(ValueError, match="power-down"):
        benchpost.wakeup(tmp_path)


def core_folder(tmp_path, first_ohm, second_ohm, irf=23.5e-6, fif=10e6, stop_periods=2, **params):
    t = np.sort(np.concatenate([np.linspace(0, stop_periods / fif, 30001), np.random.default_rng(2).uniform(0, stop_periods / fif, 3000)]))
    amplitude = np.where(t < 1 / fif, first_ohm, second_ohm) * irf
    vif = amplitude * np.cos(2 * np.pi * fif * t - 1.1)
    ripple = 1e-4 * np.cos(2 * np.pi * 2.438e9 * t)
    write_table(tmp_path / "core.dat", {"time": t, "v(ifp)": 0.9 + vif / 2 + ripple, "v(ifn)": 0.9 - vif / 2 + ripple,
                                        "i(vsp)": 1.05e-3 + 2e-4 * np.cos(2 * np.pi * 4.876e9 * t), "i(vsn)": 1.04e-3 + 0 * t})
    values = {"fif": fif, "irf": irf, "vg_v": 0.512, "vbq_v": 0.961, "cg_static_ma": 0.9583, "cg_target_ma": 0.9584} | params
    write_params(tmp_path / "core.params", **values)
    return tmp_path


def test_core_reads_the_second_period_over_the_rf_current(tmp_path):
    figures = benchpost.core(core_folder(tmp_path, first_ohm=100.0, second_ohm=200.0))
    assert figures["transimpedance_dbohm"] == pytest.approx(20 * math.log10(200.0), abs=0.01)
    assert figures["transimpedance_first_dbohm"] == pytest.approx(20 * math.log10(100.0), abs=0.05)
    assert figures["cg_p_ma"] == pytest.approx(1.05, abs=1e-3)
    assert figures["cg_n_ma"] == pytest.approx(1.04, abs=1e-3)
    assert (figures["vg_v"], figures["vbq_v"], figures["cg_target_ma"]) == (0.512, 0.961, 0.9584)


def test_core_scales_with_the_rf_current(tmp_path):
    half = benchpost.core(core_folder(tmp_path, 200.0, 200.0, irf=11.75e-6))
    assert half["transimpedance_dbohm"] == pytest.approx(20 * math.log10(200.0), abs=0.01)


@pytest.mark.parametrize("params, match", [({"cg_static_ma": 0.94}, "vg search"), ({"cg_target_ma": 0.0}, "vg search"),
                                           ({"irf": 0.0}, "positive"), ({"irf": -23.5e-6}, "positive")])
def test_core_refuses_a_failed_search_or_source(tmp_path, params, match):
    with pytest.raises(ValueError, match=match):
        benchpost.core(core_folder(tmp_path, 200.0, 200.0, **params))


def test_core_fails_on_missing_short_or_garbled_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        benchpost.core(tmp_path)
    core_folder(tmp_path, 200.0, 200.0, stop_periods=1.5)
    with pytest.raises(ValueError, match="outside the run"):
        benchpost.core(tmp_path)
    core_folder(tmp_path, 200.0, 200.0)
    (tmp_path / "core.dat").write_text((CASES / "wrdata_garbled.dat").read_text())
    with pytest.raises(ValueError, match="not a number"):
        benchpost.core(tmp_path)
    write_params(tmp_path / "core.params", fif=1e7, irf=23.5e-6, vg_v=0.5, vbq_v=0.96, cg_static_ma=1.0)
    with pytest.raises(KeyError, match="cg_target_ma"):
        benchpost.core(tmp_path)
