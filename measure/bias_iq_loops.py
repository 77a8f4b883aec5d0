"""Phase margins of bias_iq's two loops at the block corners, outside signoff.

The Tian probes go where measure.loops puts them in bias (the folding PMOS drain on vg_cg, the
shunt npn's base on vbq), into a copy of ip/bias_iq.sp's subcircuit; the loads are the variant's
(benches/blocks/bias_iq_load.inc: the two mixer_core schematics on vg_cg, vbq and the LO
references, the LNA's and the divider's bias inputs). Each corner wakes the block by an enable
step from power-down, takes a .nodeset of every node from its end, then runs the operating point
(which must start from that nodeset) and the four .ac runs.

python3 -m measure.bias_iq_loops [--plot PNG] [CORNER ...]   (run from the project root)
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import enabled, loops, netlist
from .ngspice import BenchError, finish, spice_environment, start

CELL = "ip/bias_iq.sp"
LOAD = "benches/blocks/bias_iq_load.inc"
CORE = "ip/mixer_core.sp"
CORNERS = ("tt", "ss_cold", "ff_hot")
PROBED = loops.PROBED_BIAS
FOLDER = "build/bias_iq_loops"
WAKE_STOP = 3e-6
WAKE_STEP = 1e-9
OPERATING_POINT = ("op_vg_cg_v", "op_vbq_v", "op_idd_ua")


def probed_cell(root):
    """bias_iq with the probes that the loops bench puts in it on the variant's top level."""
    cells = netlist.subckts((root / CELL).read_text())
    if "bias_iq" not in cells:
        raise BenchError(f"{CELL} lacks .subckt bias_iq")
    return loops.probed_bias(cells["bias_iq"], variant=loops.TOPS["mote_quad_iq"])


def corner_lines(root, corner):
    text = (root / "benches/blocks/corners" / f"{corner}.sp").read_text()
    return text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/nonexistent"))


def circuit(root, corner, cell_text, enable):
    return "\n".join([
        corner_lines(root, corner),
        ".option method=gear reltol=1e-4",
        f'.include "{root / CORE}"',
        f'.include "{root / LOAD}"',
        cell_text,
        "Vsup vs 0 {vdd}",
        "Rsup vs vsl 0.5",
        "Lsup vsl vdda 1n",
        "Vmix vm 0 {vdd}",
        "Vlo vl 0 {vdd}",
        enable,
        "Iref 0 iref 10u",
        "Rref iref 0 10meg",
        "Cref iref 0 2p",
        f"Xa iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdda 0 {PROBED}",
        "Xla ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vm vl 0 bias_iq_load",
    ])


def wake_deck(text, ic_path):
    return "\n".join(["bias_iq loops: enable step from power-down", text, ".control",
                      f"tran {WAKE_STEP:g} {WAKE_STOP:g}", f"wrnodev {ic_path}", ".endc", ".end"]) + "\n"


def ac_deck(text, nodesets):
    return "\n".join(["bias_iq loops: Tian probes in the vg_cg and vbq loops, enabled, variant's loads",
                      text, *nodesets, ".control", "set filetype=ascii", "op",
                      "let op_vg_cg_v = v(vg_cg)", "let op_vbq_v = v(vbq)", "let op_idd_ua = -1e6*i(vsup)",
                      "print op_vg_cg_v op_vbq_v op_idd_ua", *loops.ac_lines("xa", loops.LOOPS),
                      ".endc", ".end"]) + "\n"


def run_corner(root, corner, cell_text, base):
    folder = base / corner
    folder.mkdir(parents=True, exist_ok=True)
    env = spice_environment(folder)
    ic_path = folder / "wake.ic"
    if ic_path.exists():
        ic_path.unlink()
    wake = circuit(root, corner, cell_text, "Ven en 0 pwl(0 0 10n 0 10.1n {vdd})")
    finish(start(wake_deck(wake, ic_path), "wake", folder, env), folder)
    if not ic_path.is_file():
        raise BenchError(f"{corner}: the enable step wrote no {ic_path.name}")
    nodesets = enabled.nodesets(ic_path.read_text())
    log = finish(start(ac_deck(circuit(root, corner, cell_text, "Ven en 0 {vdd}"), nodesets), loops.DECK, folder, env), folder)
    enabled.check_direct(log, f"{corner} loops")
    figures = operating_point(log)
    curves, results = {}, {}
    for loop in loops.LOOPS:
        frequency, gain = loops.loop_gain(folder, loop, "xa")
        results[loop.name] = loops.margins(frequency, gain)
        curves[loop.name] = (frequency, gain)
    return figures | block_figures(results), curves


def operating_point(log):
    """The enabled point's figures as the deck printed them, each once."""
    figures = {}
    for name in OPERATING_POINT:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise BenchError(f"the log holds {len(found)} values of {name}, not 1")
        figures[name] = float(found[0])
        if not math.isfinite(figures[name]):
            raise BenchError(f"{name} is not a finite number")
    return figures


def block_figures(results):
    """Each loop's margin, crossing and low-frequency gain, and the smaller margin."""
    figures = {}
    for name, result in results.items():
        figures[f"{name}_phase_margin_deg"] = result["phase_margin_deg"]
        figures[f"{name}_unity_mhz"] = result["unity_hz"] / 1e6
        figures[f"{name}_low_gain_db"] = result["low_gain_db"]
    figures["phase_margin_deg"] = loops.smaller_margin(results)
    return figures


def plot(path, all_curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    styles = {"cg": "-", "vbq": "--"}
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for corner, curves in all_curves.items():
        for name, (frequency, gain) in curves.items():
            label = f"{name} {corner}"
            colour = colours.get(corner)
            top.semilogx(frequency, 20 * np.log10(np.abs(gain)), styles[name], color=colour, label=label)
            bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), styles[name], color=colour, label=label)
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_xlim(1e3, 1e10)
    top.set_ylim(-60, 100)
    top.legend(fontsize=7, ncol=2)
    top.set_title("bias_iq loop gains: make bias_iq_loops, schematic, variant's loads", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    os.nice(19)
    root = Path.cwd()
    base = (root / FOLDER).resolve()
    try:
        cell_text = probed_cell(root)
        all_curves = {}
        for corner in args.corners:
            if corner not in CORNERS:
                raise BenchError(f"no block corner {corner!r}; known: {', '.join(CORNERS)}")
            figures, all_curves[corner] = run_corner(root, corner, cell_text, base)
            for name, value in figures.items():
                print(f"{corner} {name} = {value:.4g}")
        if args.plot:
            plot(args.plot, all_curves)
            print(f"wrote {args.plot}")
    except (BenchError, netlist.NetlistError, ValueError, KeyError, OSError) as problem:
        print(f"bias_iq_loops: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
