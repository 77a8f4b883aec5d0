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
