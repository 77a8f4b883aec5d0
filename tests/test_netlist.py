from pathlib import Path

import pytest

from measure import netlist

CASES = Path(__file__).parent / "cases"


def mixer():
    return netlist.subckt((CASES / "mixer_core_small.sp").read_text(), "mixer_core")


def top():
    return netlist.subckt((CASES / "top_small.sp").read_text(), "mote_quad")


def test_logical_lines_join_continuations_and_drop_comments():
    text = "* title\nR1 a b 1k ; note\n+ tc1=0\nC1 a 0 1p  $ wire estimate\n.control\nrun\n.endc\nL1 a b 1n\n"
    assert netlist.logical_lines(text) == ["R1 a b 1k tc1=0", "C1 a 0 1p", "L1 a b 1n"]
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.logical_lines("+ a b\n")


def test_parse_instance_kinds():
    item = netlist.parse_instance("XM1 d g s b sg13_lv_nmos w = 1u l={2*lmin} ng=2")
    assert (item.name, item.nodes, item.model) == ("xm1", ["d", "g", "s", "b"], "sg13_lv_nmos")
    item = netlist.parse_instance("R5 A B {2*rl}")
    assert (item.name, item.nodes, item.model) == ("r5", ["a", "b"], "")
    assert netlist.parse_instance(".param x=1") is None
    with pytest.raises(netlist.NetlistError):
        netlist.parse_instance("X1 onlymodel")
    with pytest.raises(netlist.NetlistError, match="unknown"):
        netlist.parse_instance("Z1 a b")


def test_subckts_found_and_broken_ones_raise():
    found = netlist.subckts((CASES / "top_small.sp").read_text())
    assert list(found) == ["mote_quad"]
    assert found["mote_quad"].ports[:3] == ["rfin", "lop", "lon"]
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.subckts(".subckt a x\nR1 x 0 1\n")
    with pytest.raises(netlist.NetlistError, match="nested"):
        netlist.subckts(".subckt a x\n.subckt b y\n.ends\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no .subckt lna"):
        netlist.subckt(".subckt a x\n.ends\n", "lna")


def test_map_mixer_sorts_devices():
    mapped = netlist.map_mixer(mixer())
    groups = mapped.groups
    assert {name for name, group in groups.items() if group == "cg"} == {"xm3", "xm4", "xrg3", "xrg4"}
    assert {name for name, group in groups.items() if group == "quad"} == {"xq1", "xq2", "xq3", "xq4"}
    assert {name for name, group in groups.items() if group == "loads"} == {"xrl1", "xrl2", "rifp", "rifn", "xmh", "xmhn"}
    assert groups["xml1"] == groups["xrb"] == groups["xcx3"] == "lo_buffer"


def test_map_mixer_finds_which_base_vbp_feeds_in_both_wirings():
    mapped = netlist.map_mixer(mixer())
    assert (mapped.base_p, mapped.base_n) == ("qb", "qa")
    swapped = mixer()
    swapped.body = [line.replace("XRA1 vbn", "XRA1 vbp").replace("XRB vbp", "XRB vbn") for line in swapped.body]
    mapped = netlist.map_mixer(swapped)
    assert (mapped.base_p, mapped.base_n) == ("qa", "qb")


def test_map_mixer_without_cg_pair_or_quad_raises():
    broken = mixer()
    broken.body = [line.replace(" sp vss sg13", " x1 vss sg13").replace(" sn vss sg13", " x2 vss sg13") for line in broken.body]
    with pytest.raises(netlist.NetlistError, match="CG pair"):
        netlist.map_mixer(broken)
    broken = mixer()
    broken.body = [line for line in broken.body if not line.startswith("XQ4")]
    with pytest.raises(netlist.NetlistError, match="quad needs 4"):
        netlist.map_mixer(broken)
    broken = mixer()
    broken.body = [line for line in broken.body if not line.startswith("XRB ")]
    with pytest.raises(netlist.NetlistError, match="vbp"):
        netlist.map_mixer(broken)


def test_resistive_reach_stops_at_non_resistors():
    items = mixer().instances()
    assert netlist.resistive_reach(items, "qa", {"vbp", "vbn"}) == "vbn"
    assert netlist.resistive_reach(items, "loa", {"vbp", "vbn"}) is None


def test_split_top_takes_vbp_and_vbn_from_new_ports():
    text, cells = netlist.split_top(top())
    lines = text.split("\n")
    assert lines[0] == ".subckt nf_top rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias vss nf_vbp nf_vbn vbq"
    core = [line for line in lines if line.lower().startswith("xcore")]
    assert core == ["xcore sp sn ifp ifn lop lon vg_cg nf_vbp nf_vbn ib_lo en_mix vdd_mix vdd_lo vss mixer_core"]
    assert "Xbias iref en ib_lna vg_cg vbq ib_lo en_mix vdd_bias vss bias" in lines
    assert lines[-1] == ".ends nf_top"
    assert cells == {"xpad": "pad_rf", "xlna": "lna", "xxfmr": "xfmr", "xcore": "mixer_core", "xbias": "bias"}


def test_split_top_refuses_a_top_that_breaks_the_interface():
    apart = top()
    apart.body = [line.replace("vg_cg vbq vbq", "vg_cg vbq vbx") for line in apart.body]
    with pytest.raises(netlist.NetlistError, match="apart"):
        netlist.split_top(apart)
    none = top()
    none.body = [line for line in none.body if not line.startswith("Xcore")]
    with pytest.raises(netlist.NetlistError, match="0 mixer_core"):
        netlist.split_top(none)
    clash = top()
    clash.body.append("Cx nf_vbp vss 1f")
    with pytest.raises(netlist.NetlistError, match="already uses"):
        netlist.split_top(clash)
    short = top()
    short.ports = short.ports[:-1]
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.split_top(short)

