from pathlib import Path

import pytest

from measure import bias_iq_loops, netlist
from measure.ngspice import BenchError

ROOT = Path(__file__).parent.parent


def test_probes_break_bias_iq_at_the_folding_drain_and_the_shunt_base():
    lines = bias_iq_loops.probed_cell(ROOT).split("\n")
    assert lines[0].startswith(f".subckt {bias_iq_loops.PROBED} iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdd vss")
    assert any(line.lower().startswith("xmfo cg_loop_forward vpf nc nc ") for line in lines)
    assert any(line.lower().startswith("xqr vbq vbq_loop_forward vss vss ") for line in lines)
    assert "vloop_cg cg_loop_forward vg_cg dc 0 ac 0" in lines
    assert "vloop_vbq vbq_loop_forward nb dc 0 ac 0" in lines


def result(margin):
    return {"phase_margin_deg": margin, "unity_hz": 8e6, "low_gain_db": 47.0}


@pytest.mark.parametrize("cg, vbq", [(109.6, 92.5), (92.5, 109.6)])
def test_block_figures_take_the_smaller_margin_in_either_order(cg, vbq):
    figures = bias_iq_loops.block_figures({"cg": result(cg), "vbq": result(vbq)})
    assert figures["phase_margin_deg"] == 92.5
    assert figures["cg_phase_margin_deg"] == cg and figures["vbq_phase_margin_deg"] == vbq
    assert figures["cg_unity_mhz"] == pytest.approx(8.0)


def test_block_figures_refuse_a_nan_margin():
    with pytest.raises(BenchError):
        bias_iq_loops.block_figures({"cg": result(float("nan")), "vbq": result(92.5)})


def test_operating_point_reads_each_figure_once():
    log = "op_vg_cg_v = 4.671e-01\nop_vbq_v = 0.9731\nop_idd_ua = 316.3\n"
    assert bias_iq_loops.operating_point(log) == {"op_vg_cg_v": 0.4671, "op_vbq_v": 0.9731, "op_idd_ua": 316.3}


@pytest.mark.parametrize("log", ["op_vg_cg_v = 0.4671\nop_vbq_v = 0.9731\n",
                                 "op_vg_cg_v = 0.4671\nop_vbq_v = 0.9731\nop_idd_ua = 316.3\nop_idd_ua = 316.3\n",
                                 "op_vg_cg_v = 0.4671\nop_vbq_v = 0.9731\nop_idd_ua = nan\n", "op_vg_cg_v = 0.4671\nop_vbq_v = 0.97.31\nop_idd_ua = 316.3\n"])
def test_operating_point_missing_twice_or_garbled_fails(log):
    with pytest.raises((BenchError, ValueError)):
        bias_iq_loops.operating_point(log)


def test_unknown_or_missing_corner_exits_non_zero(tmp_path, monkeypatch, capsys):
    assert bias_iq_loops.main(["slow_hot"]) == 1
    assert "no block corner" in capsys.readouterr().err
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "bias_iq.sp").write_text((ROOT / "ip" / "bias_iq.sp").read_text())
    monkeypatch.chdir(tmp_path)
    assert bias_iq_loops.main(["tt"]) == 1
    captured = capsys.readouterr()
    assert "tt.sp" in captured.err and "phase_margin_deg" not in captured.out


def test_bias_iq_keeps_bias_and_halves_the_replica(tmp_path):
    cells = netlist.subckts((ROOT / "ip" / "bias_iq.sp").read_text())
    assert "bias" not in cells and "bias_iq" in cells
    names = {item.name.lower() for item in cells["bias_iq"].instances()}
    assert {"xmplo", "xmplo2", "xmpdv", "xmclo2", "xmcdv", "xmr", "xqc"} <= names


def test_ports_moved_from_the_probes_fail(tmp_path):
    text = (ROOT / "ip" / "bias_iq.sp").read_text().replace("iref en ib_lna vg_cg vbq", "iref en vg_cg ib_lna vbq", 1)
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "bias_iq.sp").write_text(text)
    with pytest.raises(BenchError, match="ports 4 and 5"):
        bias_iq_loops.probed_cell(tmp_path)
