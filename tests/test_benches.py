import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KINDS = {"sg13_lv_nmos": "@n.xdut.xbias.{}.nsg13_lv_nmos[ids]", "sg13_lv_pmos": "@n.xdut.xbias.{}.nsg13_lv_pmos[ids]",
         "npn13G2": "@q.xdut.xbias.{}.qnpn13g2[ic]"}


def bias_devices(path=ROOT / "ip" / "bias.sp"):
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            kind = next((kind for kind in KINDS if kind in words), None)
            if kind:
                devices.append(KINDS[kind].format(words[0].lower()))
    return devices


def test_wakeup_saves_every_bias_device():
    saved = set()
    for line in (ROOT / "benches" / "wakeup.sp").read_text().splitlines():
        if line.startswith(".save"):
            saved.update(line.split()[1:])
    devices = bias_devices()
    assert len(devices) > 40
    missing = [device for device in devices if device not in saved]
    assert not missing, f"the wake-up bench does not judge {missing}"


def test_wakeup_saves_the_four_supply_pins():
    text = (ROOT / "benches" / "wakeup.sp").read_text()
    for pin in ("vlna", "vmix", "vlo", "vbias"):
        assert re.search(rf"^\.save .*i\(v\.xsup\.{pin}\)", text, re.M)


def test_core_deck_wakes_with_its_rf_quiet_and_writes_what_its_figures_read():
    from measure import enabled
    text = (ROOT / "benches" / "core.sp").read_text()
    circuit, control = enabled.split_control(text)
    woken = enabled.wake_circuit(circuit)
    assert re.search(r"^Vrf rf 0 dc 0$", woken, re.M)
    assert re.search(r"^Xlo lop lon 0 lo_static$", woken, re.M)
    assert re.search(r"^Ven en 0 pwl\(", woken, re.M)
    assert re.search(r"^Grf p1 0 rf 0 \{irf\}$", circuit, re.M)
    assert re.search(r"^wrdata core\.dat v\(ifp\) v\(ifn\) i\(vsp\) i\(vsn\)$", control, re.M)
    for name in ("fif", "irf", "vg_v", "vbq_v", "cg_static_ma", "cg_target_ma"):
        assert re.search(rf"^echo {name} = \$&\w+ >>? core\.params$", control, re.M), name


def test_variant_wakeup_saves_the_bias_devices_and_the_variant_outputs():
    saved = set()
    for line in (ROOT / "benches" / "mote_quad_iq" / "wakeup.sp").read_text().splitlines():
        if line.startswith(".save"):
            saved.update(line.split()[1:])
    path = ROOT / "ip" / "bias_iq.sp"
    devices = bias_devices(path) if path.is_file() else bias_devices()
    missing = [device for device in devices if device not in saved]
    assert not missing, f"the variant's wake-up bench does not judge {missing}"


def test_variant_decks_drive_the_variant_top():
    for name in ("s11", "wakeup", "powerdown"):
        text = (ROOT / "benches" / "mote_quad_iq" / f"{name}.sp").read_text()
        assert re.search(r"^\.include ip/mote_quad_iq\.sp$", text, re.M), name
        assert re.search(r"^xdut rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad_iq$", text, re.M), name
        assert re.search(r"^Xloadi ifip ifin 0 if_load$", text, re.M) and re.search(r"^Xloadq ifqp ifqn 0 if_load$", text, re.M), name
