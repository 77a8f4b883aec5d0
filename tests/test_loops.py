import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import loops, netlist
from measure.nf_bench import BenchError, finish, start

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def two_pole(a0, f1, f2, frequency):
    s = 1j * np.asarray(frequency)
    return a0 / ((1 + s / f1) * (1 + s / f2))


def analytic_margin(a0, f1, f2):
    """Crossover by bisection on |T| = 1, then 180 deg less the two poles' phase."""
    low, high = f1, 1e3 * f2 * a0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(a0, f1, f2, middle)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2)), unity


def sweep():
    return np.logspace(0, 11, 11 * loops.POINTS_PER_DECADE + 1)


# MARGIN FROM A SAMPLED LOOP GAIN

@pytest.mark.parametrize("a0", [1000, 2000])
def test_two_pole_gain_reads_its_analytic_margin(a0):
    frequency = sweep()
    result = loops.margins(frequency, two_pole(a0, 1e3, 1e6, frequency))
    margin, unity = analytic_margin(a0, 1e3, 1e6)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert result["unity_hz"] == pytest.approx(unity, rel=2e-3)
    assert result["low_gain_db"] == pytest.approx(20 * math.log10(a0), abs=1e-3)


def test_doubled_gain_moves_the_margin():
    assert analytic_margin(1000, 1e3, 1e6)[0] - analytic_margin(2000, 1e3, 1e6)[0] > 10


def test_positive_feedback_fails():
    frequency = sweep()
    with pytest.raises(BenchError, match="not negative feedback"):
        loops.margins(frequency, -two_pole(1000, 1e3, 1e6, frequency))


def test_gain_below_unity_fails():
    frequency = sweep()
    with pytest.raises(BenchError, match="no unity-gain crossing"):
        loops.margins(frequency, two_pole(0.5, 1e3, 1e6, frequency))


def test_crossing_beyond_the_sweep_fails():
    frequency = sweep()[:200]
    with pytest.raises(BenchError, match="no unity-gain crossing found"):
        loops.margins(frequency, two_pole(1e6, 1e3, 1e9, frequency))


def test_nan_fails():
    frequency = sweep()
    gain = two_pole(1000, 1e3, 1e6, frequency)
    gain[100] = complex("nan")
    with pytest.raises(BenchError, match="not finite"):
        loops.margins(frequency, gain)


@pytest.mark.parametrize("cg, vbq", [(98.0, 91.0), (91.0, 98.0)])
def test_smaller_margin_of_two(cg, vbq):
    results = {"cg": {"phase_margin_deg": cg}, "vbq": {"phase_margin_deg": vbq}}
    assert loops.smaller_margin(results) == 91.0


def test_smaller_margin_refuses_nan_and_nothing():
    with pytest.raises(BenchError):
        loops.smaller_margin({"cg": {"phase_margin_deg": float("nan")}, "vbq": {"phase_margin_deg": 90.0}})
    with pytest.raises(BenchError):
        loops.smaller_margin({})


# PROBES IN THE BIAS NETLIST

def bias():
    return netlist.subckt((ROOT / "ip" / "bias.sp").read_text(), "bias")


def test_probes_break_the_folding_drain_and_the_shunt_base():
    text = loops.probed_bias(bias())
    lines = text.split("\n")
    assert lines[0].startswith(f".subckt {loops.PROBED_BIAS} ")
    assert any(line.lower().startswith("xmfo cg_loop_forward vpf nc nc ") for line in lines)
    assert any(line.lower().startswith("xmr nd vg_cg vss vss ") for line in lines)
    assert any(line.lower().startswith("xqr vbq vbq_loop_forward vss vss ") for line in lines)
    assert "vloop_cg cg_loop_forward vg_cg dc 0 ac 0" in lines
    assert "vloop_vbq vbq_loop_forward nb dc 0 ac 0" in lines


def test_missing_break_device_fails():
    circuit = bias()
    circuit.body = [line for line in circuit.body if not line.lower().startswith("xmfo ")]
    with pytest.raises(BenchError, match="cg loop"):
        loops.probed_bias(circuit)


def test_taken_node_name_fails():
    circuit = bias()
    circuit.body.append("Rtaken cg_loop_forward vss 1k")
    with pytest.raises(BenchError, match="cg_loop_forward"):
        loops.probed_bias(circuit)


# THE QUADRATURE VARIANT'S TOP (--top mote_quad_iq)

IQ = loops.TOPS["mote_quad_iq"]


def bias_iq():
    return netlist.subckt((ROOT / "ip" / "bias_iq.sp").read_text(), "bias_iq")


def iq_top(text=None):
    return netlist.subckt(text or (CASES / "top_iq_small.sp").read_text(), "mote_quad_iq")


def test_probes_break_bias_iq_at_the_same_devices():
    lines = loops.probed_bias(bias_iq(), variant=IQ).split("\n")
    assert lines[0] == f".subckt {loops.PROBED_BIAS} iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdd vss"
    assert any(line.lower().startswith("xmfo cg_loop_forward vpf nc nc ") for line in lines)
    assert any(line.lower().startswith("xqr vbq vbq_loop_forward vss vss ") for line in lines)
    assert "vloop_cg cg_loop_forward vg_cg dc 0 ac 0" in lines
    assert "vloop_vbq vbq_loop_forward nb dc 0 ac 0" in lines


def test_bias_with_nine_ports_is_not_bias_iq():
    with pytest.raises(BenchError, match="11"):
        loops.probed_bias(bias(), variant=IQ)
    with pytest.raises(BenchError, match="9"):
        loops.probed_bias(bias_iq())


def test_variant_top_gets_the_probed_bias_in_place_of_xbias():
    text, instance = loops.probed_top(iq_top(), IQ)
    lines = text.split("\n")
    assert instance == "xbias"
    assert lines[0] == f".subckt {loops.PROBED_TOP} " + " ".join(loops.IQ_TOP_PORTS)
    assert f"xbias iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdd_bias vss {loops.PROBED_BIAS}" in lines
    assert not any(line.lower().endswith(" bias_iq") for line in lines)
    kept = [line for line in lines if line.lower().startswith(("xcorei ", "xcoreq ", "xdiv ", "cvg "))]
    assert len(kept) == 4


def test_variant_top_with_two_bias_iq_fails():
    text = (CASES / "top_iq_small.sp").read_text().replace(
        "Cvg vg_cg vss 50f", "Xbias2 iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdd_bias vss bias_iq")
    with pytest.raises(BenchError, match="2 bias_iq instances"):
        loops.probed_top(iq_top(text), IQ)


def test_each_top_refuses_the_other():
    with pytest.raises(BenchError, match="interface"):
        loops.probed_top(iq_top(), loops.TOPS["mote_quad"])
    mote_quad = netlist.subckt((CASES / "top_small.sp").read_text(), "mote_quad")
    with pytest.raises(BenchError, match="interface"):
        loops.probed_top(mote_quad, IQ)


def test_variant_bench_drives_both_paths_and_the_divider_clock():
    lines = loops.circuit("h.spice", "c.spice", "b.sp", "* bias", "* top", IQ).split("\n")
    assert "Xlo lo2p lo2n 0 lo_static" in lines
    assert "Xloadi ifip ifin 0 if_load" in lines and "Xloadq ifqp ifqn 0 if_load" in lines
    assert f"xdut rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 {loops.PROBED_TOP}" in lines
    assert sum(line.startswith("Ven en 0 ") for line in lines) == 1
    assert not any(line.startswith("Xlo lop ") or line.startswith("Xload ") for line in lines)


def test_mote_quad_bench_is_unchanged_by_the_variant():
    lines = loops.circuit("h.spice", "c.spice", "b.sp", "* bias", "* top").split("\n")
    assert "Xlo lop lon 0 lo_static" in lines and "Xload ifp ifn 0 if_load" in lines
    assert f"xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 {loops.PROBED_TOP}" in lines


def test_netlist_without_bias_iq_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "ip" / "bias.sp").read_text())
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "mote_quad_iq.sp").write_text((CASES / "top_iq_small.sp").read_text())
    with pytest.raises(BenchError, match="lacks .subckt bias_iq"):
        loops.load_design(cells, tmp_path, IQ)


def test_missing_variant_top_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "ip" / "bias_iq.sp").read_text())
    with pytest.raises(BenchError, match="cannot read the top"):
        loops.load_design(cells, tmp_path, IQ)


@pytest.mark.parametrize("argv", [["--top"], ["--top", "mote_quad_iq", "extra"], ["mote_quad_iq"], ["--top", "mote_quad_qi"]])
def test_bad_arguments_exit_non_zero(argv, capsys):
    assert loops.main(argv) == 2
    assert "phase_margin_deg" not in capsys.readouterr().out


# TIAN PROBE IN NGSPICE

def run_two_pole(folder, parameters=""):
    circuit = netlist.subckt((CASES / "two_pole_loop.sp").read_text(), "two_pole")
    loop = loops.Loop("test", "two-pole loop", 0, lambda instances, ports: [item for item in instances if item.name == "rseries"])
    deck = ["two-pole loop", (CASES / "two_pole_loop.sp").read_text(), parameters,
            loops.insert_probes(circuit, "two_pole_probed", [loop]), "xloop out two_pole_probed",
            ".control", "set filetype=ascii", *loops.ac_lines("xloop", [loop]), ".endc", ".end"]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "HOME": str(folder)}
    finish(start("\n".join(deck) + "\n", loops.DECK, folder, env), folder)
    return loops.margins(*loops.loop_gain(folder, loop, "xloop"))


@needs_ngspice
@pytest.mark.parametrize("gm, a0", [("1m", 1000), ("2m", 2000)])
def test_tian_probe_reads_a_loaded_two_pole_loop(tmp_path, gm, a0):
    result = run_two_pole(tmp_path, f".param gm={gm}")
    margin, unity = analytic_margin(a0, 1e3, 1e6)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert result["unity_hz"] == pytest.approx(unity, rel=3e-3)
    assert result["low_gain_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)


@needs_ngspice
def test_tian_probe_in_positive_feedback_fails(tmp_path):
    with pytest.raises(BenchError, match="not negative feedback"):
        run_two_pole(tmp_path, ".param sign=-1")


@needs_ngspice
def test_missing_vector_fails(tmp_path):
    run_two_pole(tmp_path)
    loop = loops.Loop("test", "two-pole loop", 0, None)
    with pytest.raises(BenchError, match="lacks"):
        loops.loop_gain(tmp_path, loop, "xother")


# ENVIRONMENT AND FAILED RUNS

def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loops.main() == 1
    assert "missing environment" in capsys.readouterr().err
    assert loops.main(["--top", "mote_quad_iq"]) == 1
    assert "missing environment" in capsys.readouterr().err


@needs_ngspice
def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'absent.lib'}\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "ip" / "bias.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert loops.main() == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err
    assert "phase_margin_deg" not in captured.out


@needs_ngspice
def test_failed_simulation_of_the_variant_exits_non_zero(tmp_path, monkeypatch, capsys):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "mote_quad_iq.sp").write_text((CASES / "top_iq_small.sp").read_text())
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "board.sp").write_text((ROOT / "benches" / "board.sp").read_text())
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'absent.lib'}\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "ip" / "bias_iq.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert loops.main(["--top", "mote_quad_iq"]) == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err
    assert "phase_margin_deg" not in captured.out
