import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KINDS = {"sg13_lv_nmos": "@n.xdut.xbias.{}.nsg13_lv_nmos[ids]", "sg13_lv_pmos": "@n.xdut.xbias.{}.nsg13_lv_pmos[ids]",
         "npn13G2": "@q.xdut.xbias.{}.qnpn13g2[ic]"}


def bias_devices():
    devices = []
    for line in (ROOT / "ip" / "bias.sp").read_text().splitlines():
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
