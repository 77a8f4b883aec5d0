from pathlib import Path

import pytest

from measure import netcaps

CASES = Path(__file__).parent / "cases"


def caps():
    return netcaps.capacitors((CASES / "netcaps_small.sp").read_text(), "core")


def test_totals_and_couplings_of_a_known_extraction():
    found = caps()
    assert len(found) == 9                   # Cw8 sits on bp alone
    assert netcaps.total(found, "bp") == pytest.approx(14.5e-15)
    assert netcaps.total(found, "bn") == pytest.approx(15.75e-15)
    assert netcaps.total(found, "e3") == pytest.approx(22e-15)
    assert netcaps.total(found, "e4") == pytest.approx(24.75e-15)
    assert netcaps.coupling(found, "bp", "bn") == pytest.approx(3e-15)
    assert netcaps.coupling(found, "bn", "bp") == pytest.approx(3e-15)
    assert netcaps.coupling(found, "e4", "e3") == pytest.approx(0.5e-15)


def test_table_in_ff():
    lines = netcaps.table(caps(), ["bp", "e4"], [("bp", "bn")])
    assert "| bp | 14.50 |" in lines
    assert "| e4 | 24.75 |" in lines
    assert "| bp-bn | 3.00 |" in lines


def test_net_without_capacitor_fails():
    with pytest.raises(netcaps.CapError, match="ifn"):
        netcaps.table(caps(), ["bp", "ifn"], [])
    with pytest.raises(netcaps.CapError, match="ifp"):
        netcaps.table(caps(), ["bp"], [("bp", "ifp")])


@pytest.mark.parametrize("line, message", [
    ("Cw9 bp bn 1.2q", "not a number"),
    ("Cw9 bp bn", "no value"),
    ("Cw9 bp bn -1f", "negative"),
])
def test_garbled_capacitor_fails(line, message):
    text = (CASES / "netcaps_small.sp").read_text().replace(".ends core", f"{line}\n.ends core")
    with pytest.raises(netcaps.CapError, match=message):
        netcaps.capacitors(text, "core")


def test_no_capacitor_or_no_cell_fails():
    with pytest.raises(netcaps.CapError, match="no capacitor"):
        netcaps.capacitors(".subckt core a b\nR1 a b 1k\n.ends core\n", "core")
    with pytest.raises(netcaps.CapError, match="no .subckt"):
        netcaps.capacitors((CASES / "netcaps_small.sp").read_text(), "mixer_core")


def test_main(tmp_path, capsys):
    path = str(CASES / "netcaps_small.sp")
    assert netcaps.main([path, "bp", "bn", "--cell", "core", "--pair", "bp:bn"]) == 0
    assert "| bp-bn | 3.00 |" in capsys.readouterr().out
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("not a netlist\n")
    assert netcaps.main([str(garbled), "bp", "--cell", "core"]) == 1
    assert netcaps.main([str(tmp_path / "missing.spice"), "bp"]) == 1
    with pytest.raises(SystemExit):
        netcaps.main([path, "bp", "--pair", "bp"])
