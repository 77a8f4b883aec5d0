from pathlib import Path

import pytest

from measure import enabled
from measure.nf_bench import BenchError

CIRCUIT = """Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies
Vrf rf_s 0 dc 0 sin(0 1m 2.448e9)
Rs rf_s rf_b 50
Xlo lop lon 0 lo_src flo={flo}
Ven en 0 {vdd}
xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad
"""

IC = """* Intermediate Transient Solution
* Recorded at simulation time: 3e-06
.ic v(vdd_lna) = 1.19872
.ic v(xlo.m) = 0.6
.ic v(xdut.vbq) = 0.97
.ic v(xdut.xcore.e3) = 0.19
"""


def ic_with(count, extra=""):
    lines = [f".ic v(xdut.n{index}) = {0.01 * index:g}" for index in range(count)]
    return "\n".join(lines) + "\n" + extra


def test_wake_circuit_steps_the_enable_and_quiets_the_sources():
    woken = enabled.wake_circuit(CIRCUIT)
    assert "Ven en 0 pwl(0 0 10n 0 10.1n {vdd})" in woken
    assert "Xlo lop lon 0 lo_static" in woken
    assert "lo_src" not in woken
    assert "Vrf rf_s 0 dc 0\n" in woken
    assert "sin(" not in woken
    assert "xdut rfin lop lon ifp ifn" in woken


@pytest.mark.parametrize("circuit", [CIRCUIT.replace("Ven en 0 {vdd}\n", ""), CIRCUIT + "Ven en 0 {vdd}\n"])
def test_wake_circuit_needs_one_enable(circuit):
    with pytest.raises(BenchError):
        enabled.wake_circuit(circuit)


def test_ramp_holds_the_enable_high_and_ramps_every_supply(tmp_path):
    stepped = CIRCUIT.replace("Ven en 0 {vdd}", "Ven en 0 pwl(0 0 100p {vdd})")
    woken = enabled.wake_circuit(stepped, ramp=True)
    assert "Ven en 0 {vdd}\n.csparam wake_vdd={vdd}" in woken
    assert "pwl(0 0 100p" not in woken
    deck = enabled.wake_deck(stepped, tmp_path / "wake.ic", ramp=True)
    for supply in ("vlna", "vmix", "vlo", "vbias"):
        assert f"alter @v.xsup.{supply}[pwl] = ramp" in deck
    assert "let ramp[2] = 0.5u" in deck and "let ramp[3] = wake_vdd" in deck
    assert deck.index("alter @v.xsup.vlna") < deck.index("tran ")
    plain = enabled.wake_deck(stepped, tmp_path / "wake.ic")
    assert "alter" not in plain and "Ven en 0 pwl(0 0 10n 0 10.1n {vdd})" in plain


def test_wake_circuit_refuses_two_lo_sources():
    with pytest.raises(BenchError):
        enabled.wake_circuit(CIRCUIT + "Xlo lop lon 0 lo_static\n")


def test_nodesets_keep_the_values_and_drop_the_lo_source():
    lines = enabled.nodesets(ic_with(12, IC))
    text = " ".join(lines)
    assert all(line.startswith(".nodeset ") for line in lines)
    assert "v(xdut.vbq)=0.97" in text
    assert "v(xdut.xcore.e3)=0.19" in text
    assert "v(xdut.n11)=0.11" in text
    assert "xlo.m" not in text
    assert text.count("v(") == 12 + 3


@pytest.mark.parametrize("extra", [".ic v(xdut.bad) = nan\n", ".ic v(xdut.bad) = 1e3\n", ".ic v(xdut.bad) = abc\n",
                                   ".ic v(xdut.bad)\n", "garbled line\n"])
def test_nodesets_refuse_a_bad_line(extra):
    with pytest.raises(BenchError):
        enabled.nodesets(ic_with(12, extra))


def test_nodesets_refuse_an_empty_state():
    with pytest.raises(BenchError):
        enabled.nodesets(ic_with(3))
    with pytest.raises(BenchError):
        enabled.nodesets("")


def test_check_direct_catches_each_fallback():
    enabled.check_direct("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n", "gain")
    for note in ("Note: Starting dynamic gmin stepping", "Note: Starting source stepping", "Note: Transient op started"):
        with pytest.raises(BenchError):
            enabled.check_direct(f"first line\n{note}\n", "gain")


def test_check_direct_can_judge_the_first_analysis_alone():
    log = ("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\nDoing analysis at TEMP = 27\n"
           "Note: Starting dynamic gmin stepping\nInitial Transient Solution\n")
    enabled.check_direct(log, "wakeup", first_only=True)
    with pytest.raises(BenchError):
        enabled.check_direct(log, "wakeup")
    first_fails = "Doing analysis at TEMP = 27\nNote: Starting source stepping\nDoing analysis at TEMP = 27\n"
    with pytest.raises(BenchError):
        enabled.check_direct(first_fails, "wakeup", first_only=True)
    with pytest.raises(BenchError):
        enabled.check_direct("no analysis here\n", "wakeup", first_only=True)


def test_inline_resolves_the_top_and_refuses_a_missing_file(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "board.sp").write_text("* board\n")
    deck = "* title\n.include ip/mote_quad.sp\n.include benches/board.sp\nR1 a 0 1\n"
    text = enabled.inline(deck, tmp_path, ".subckt mote_quad a\n.ends mote_quad")
    assert text.splitlines()[0] == ".subckt mote_quad a"
    assert f'.include "{tmp_path / "benches" / "board.sp"}"' in text
    assert "* title" not in text
    with pytest.raises(BenchError):
        enabled.inline(deck + ".include benches/missing.sp\n", tmp_path, "")


def test_split_control_needs_one_block():
    circuit, control = enabled.split_control("R1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert circuit == "R1 a 0 1\n"
    assert control.startswith(".control\nop")
    with pytest.raises(BenchError):
        enabled.split_control("R1 a 0 1\n.end\n")


def test_main_fails_without_the_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert enabled.main(["gain"]) == 1
    assert enabled.main(["wakeup", "--from-ramp"]) == 1
    assert enabled.main([]) == 2
    assert enabled.main(["--from-ramp"]) == 2


def test_main_refuses_a_plain_run_from_the_ramp():
    assert enabled.main(["receive", "--plain", "--from-ramp"]) == 2
    assert enabled.main(["--merged"]) == 2


def test_merged_cells_land_in_the_run_folder(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text((Path(__file__).parent / "cases" / "lna_cut.sp").read_text())
    path = enabled.merged_cells(cells, tmp_path)
    assert path == tmp_path / "cells_merged.spice"
    assert "m=2" in path.read_text()
    assert "5 MOS instances into 3" in capsys.readouterr().out
