import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import enabled, fourier, netlist, noise, rawfile
from .ngspice import BenchError, board_parts, environment, finish, print_figures, spice_environment, start, top_subckt

F_LO = 2.438e9
F_TEST_IF = 10e6             # gain transient's IF
F_NOISE_IF = 1e6             # NF is quoted at this IF
P_AVAILABLE_DBM = -60.0
T_STOP = 2 / F_TEST_IF       # two IF periods, the second projected
FROZEN_ON = 0.3              # vbp - vbn that holds the quad hard on
PHASES = 32
RF_PATH = ("source", "lg", "pad", "lna", "xfmr", "cg")
IF_GROUPS = ("quad", "loads", "lo_buffer")
CELLS = ("pad_rf", "lna", "xfmr", "mixer_core", "bias")

# bench instances -> noise group
BENCH_GROUPS = {"rsrc": "source", "xlg": "lg", "xload": "loads", "xiref": "bias", "xlo": "lo_source"}


# SETUP

def corner_temperature(header_text):
    """The .temp of the corner header, checked against SIGNOFF_TEMP where that is set."""
    found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", header_text)
    if not found:
        raise BenchError("the corner header has no .temp line")
    temp = float(found[-1])
    told = os.environ.get("SIGNOFF_TEMP")
    if told not in (None, "") and abs(float(told) - temp) > 1e-6:
        raise BenchError(f"the header says .temp {temp}, SIGNOFF_TEMP {told}")
    return temp


def load_design(cells_path, root):
    cells = netlist.subckts(cells_path.read_text())
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise BenchError(f"the netlist lacks .subckt {', '.join(missing)}")
    top = top_subckt(root)
    top_text, cell_of = netlist.split_top(top)
    unknown = {name: cell for name, cell in cell_of.items() if cell not in netlist.CELL_GROUPS}
    if unknown:
        raise BenchError(f"the top holds instances of cells outside the leaf list: {unknown}")
    return top_text, cell_of, netlist.map_mixer(cells["mixer_core"])


# DECKS

def bench_lines(header, cells, board, top_text, hold_dtemp, rf_source, lo):
    return [
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{board}"',
        top_text,
        "",
        "Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies",
        "",
        "* SOURCES AND LOADS",
        f"Vrf rf_s 0 {rf_source}",
        f"Rsrc rf_s rf_b 50 dtemp={hold_dtemp:.6g}",
        "Xlg rf_b rfin board_lg",
        lo,
        "Xiref iref 0 iref_src",
        "Ven en 0 {vdd}",
        "Xload ifp ifn 0 if_load",
        "",
        "xnf rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 nf_vbp nf_vbn nf_vbq nf_top",
    ]


def gain_deck(common, mixer, folder, nodesets=()):
    vemf = 2 * fourier.available_amplitude(P_AVAILABLE_DBM)
    bp, bn = f"v(xnf.xcore.{mixer.base_p})", f"v(xnf.xcore.{mixer.base_n})"
    lines = ["nf gain transient", *common(f"dc 0 sin(0 {vemf:.9g} {F_LO + F_TEST_IF:.9g})", f"Xlo lop lon 0 lo_src flo={F_LO:.9g}"),
             "Vbp nf_vbp nf_vbq dc 0",
             "Vbn nf_vbq nf_vbn dc 0",
             *nodesets,
             "",
             f".save v(ifp) v(ifn) {bp} {bn}",
             ".control",
             f"tran 5p {T_STOP:.9g} 0 5p",
             "set filetype=ascii",
             f"write {folder / 'nf_gain.raw'} v(ifp) v(ifn) {bp} {bn}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", vemf


def frozen_lines(common, nodesets=()):
    return [*common("dc 0 ac 1", "Xlo lop lon 0 lo_static"),
            "Vbp nf_vbp nf_vbq dc 0",
            "Vbn nf_vbq nf_vbn dc 0",
            ".option sparse",
            *nodesets]


def sidebands(harmonic, if_frequency=F_NOISE_IF):
    return harmonic * F_LO - if_frequency, harmonic * F_LO + if_frequency


def rf_noise_deck(common, folder, nodesets=(), if_frequency=F_NOISE_IF):
    # The noise at RF is read at the IF pins, where the loads' capacitance rolls the harmonic bands
    # off. Each band is turned into the current into a short by the IF output impedance that the
    # test source Iz finds at the same frequency, since the quad moves current, not voltage, to the IF.
    lines = ["nf RF-path noise, quad frozen hard on", *frozen_lines(common, nodesets), "Iz ifn ifp dc 0 ac 0",
             ".control", "set filetype=ascii", f"alter vbp dc={FROZEN_ON / 2:.6g}", f"alter vbn dc={FROZEN_ON / 2:.6g}"]
    for harmonic in noise.HARMONICS:
        low, high = sidebands(harmonic, if_frequency)
        lines += [f"noise v(ifp,ifn) vrf lin 2 {low:.9g} {high:.9g} 1",
                  "setplot noise1",
                  f"write {folder / f'nf_rf_{harmonic}.raw'}",
                  "destroy all"]
    lines += ["alter @vrf[acmag] = 0", "alter @iz[acmag] = 1"]
    for harmonic in noise.HARMONICS:
        for side, frequency in zip(("low", "high"), sidebands(harmonic, if_frequency)):
            lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                      f"write {folder / f'nf_z_{harmonic}_{side}.raw'} v(ifp) v(ifn)",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def if_noise_deck(common, mixer, levels, folder, nodesets=(), if_frequency=F_NOISE_IF):
    base = f"v(xnf.xcore.{mixer.base_p}) - v(xnf.xcore.{mixer.base_n})"
    lines = ["nf IF noise, quad frozen at the LO phases", *frozen_lines(common, nodesets), ".control", "set filetype=ascii"]
    for phase, level in enumerate(levels):
        half = level / 2
        lines += [f"* phase {phase}",
                  f"alter vbp dc={half:.9g}",
                  f"alter vbn dc={half:.9g}",
                  "op",
                  f"let half = {half:.9g} + ({level:.9g} - ({base}))/2",
                  "alter vbp dc=$&half",
                  "alter vbn dc=$&half",
                  "op",
                  f"let nf_base_{phase:02d} = {base}",
                  f"print nf_base_{phase:02d}",
                  "destroy all",
                  f"noise v(ifp,ifn) vrf lin 1 {if_frequency:.9g} {if_frequency:.9g} 1",
                  "setplot noise1",
                  f"write {folder / f'nf_if_{phase:02d}.raw'}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES

def classify(name, cell_of, mixer):
    parts = name.split(".")
    if len(parts) == 1:
        return BENCH_GROUPS.get(parts[0], "bench")
    path = parts[1:]
    if path[0] != "xnf":
        return BENCH_GROUPS.get(path[0], "bench")
    if len(path) < 3 or path[1] not in cell_of:
        return "top"
    group = netlist.CELL_GROUPS[cell_of[path[1]]]
    if group != "mixer":
        return group
    if path[2] not in mixer.groups:
        raise BenchError(f"noise generator {name} lies in no known mixer_core device")
    return mixer.groups[path[2]]


def gain_figures(folder, vemf, mixer):
    plots = [plot for plot in rawfile.read_ascii(folder / "nf_gain.raw") if "time" in plot.vectors]
    if len(plots) != 1:
        raise BenchError(f"nf_gain.raw holds {len(plots)} transient plots")
    plot = plots[0]
    t = plot["time"].real
    if t[-1] < T_STOP * (1 - 1e-9):
        raise BenchError(f"the gain transient stopped at {t[-1]:g} s")
    ifp, ifn = plot["v(ifp)"].real, plot["v(ifn)"].real
    bp, bn = plot[f"v(xnf.xcore.{mixer.base_p})"].real, plot[f"v(xnf.xcore.{mixer.base_n})"].real
    period = 1 / F_TEST_IF
    second = fourier.phasor(t, ifp - ifn, F_TEST_IF, period, 2 * period)
    first = fourier.phasor(t, ifp - ifn, F_TEST_IF, 0.0, period)
    reference = vemf / 2
    base_drift = fourier.window_drift(t, (bp + bn) / 2, period, 2 * period)
    lo_periods = math.floor(period * F_LO + 1e-9)
    lo_start = T_STOP - lo_periods / F_LO
    levels = noise.lo_phase_levels(t, bp - bn, F_LO, lo_start, T_STOP, PHASES)
    tw, dw = fourier.window(t, bp - bn, lo_start, T_STOP)
    weights = noise.dwell_weights(levels, tw, dw)
    return {"gain": abs(second) / vemf, "gain_db": fourier.gain_db(abs(second), reference),
            "gain_first_db": fourier.gain_db(abs(first), reference), "base_drift": base_drift,
            "levels": levels, "weights": weights}


def require_groups(sums, groups, where):
    """A group with no noise generator means its devices were not found: fail rather than read zero."""
    missing = [name for name in groups if name not in sums]
    if missing:
        raise BenchError(f"{where} holds no noise generator of {', '.join(missing)}")


def output_impedance(folder, harmonic):
    """The differential IF output impedance at the band's two sidebands, from the test current's .ac runs."""
    values = []
    for side in ("low", "high"):
        path = folder / f"nf_z_{harmonic}_{side}.raw"
        plots = [plot for plot in rawfile.read_ascii(path) if "frequency" in plot.vectors]
        if len(plots) != 1 or plots[0]["frequency"].size != 1:
            raise BenchError(f"{path.name} should hold one .ac point")
        values.append(complex(plots[0]["v(ifp)"][0] - plots[0]["v(ifn)"][0]))
    return np.array(values)


def rf_bands(folder, group):
    """{harmonic: {group: PSD}} of the current that each band drives into a shorted IF, A^2/Hz."""
    bands = {}
    for harmonic in noise.HARMONICS:
        spectra = noise.read_noise_output(folder / f"nf_rf_{harmonic}.raw")
        if len(spectra) != 1 or spectra[0].frequency.size != 2:
            raise BenchError(f"nf_rf_{harmonic}.raw should hold one analysis of two sidebands")
        scale = noise.norton_scale(output_impedance(folder, harmonic))
        bands[harmonic] = noise.group_psd(spectra[0], group, scale=scale)
    return bands


def if_spectra(folder, log_text, group, levels, if_frequency=F_NOISE_IF):
    psd, achieved = [], []
    for phase in range(len(levels)):
        spectra = noise.read_noise_output(folder / f"nf_if_{phase:02d}.raw")
        if len(spectra) != 1:
            raise BenchError(f"nf_if_{phase:02d}.raw should hold one analysis")
        spectrum = spectra[0]
        spectrum.index(if_frequency)
        sums = noise.group_psd(spectrum, group)
        require_groups(sums, IF_GROUPS, f"nf_if_{phase:02d}.raw")
        psd.append(sum(value for name, value in sums.items() if name not in RF_PATH))
        found = re.findall(rf"(?m)^nf_base_{phase:02d}\s*=\s*(\S+)", log_text)
        if len(found) != 1:
            raise BenchError(f"the IF noise log lacks the base voltage of phase {phase}")
        achieved.append(float(found[0]))
    return np.array(psd), np.array(achieved)


def shares_db(rf_shares, if_term):
    """Each group's step in NF along the chain, from the source's own fundamental noise; they add up to the NF."""
    steps, factor = {}, 0.0
    for group in (*RF_PATH, "if"):
        before = factor
        factor += if_term if group == "if" else rf_shares.get(group, 0.0)
        steps[group] = 10 * math.log10(factor) - (10 * math.log10(before) if before > 0 else 0.0)
    return steps


@dataclasses.dataclass
class Setup:
    common: object           # (rf_source, lo) -> the bench's circuit lines
    group: object            # generator name -> noise group
    mixer: object
    folder: Path
    env: dict
    nodesets: list


def prepare(merge=False):
    """The bench's circuit at this corner and its woken state; merge: with the mixer core's fingers
    merged (enabled.merged_cells), at corners only."""
    header, cells_path, folder = environment()
    if merge:
        cells_path = enabled.merged_cells(cells_path, folder)
    root = Path.cwd()
    board = board_parts(root)
    temp = corner_temperature(header.read_text())
    hold = noise.source_hold_dtemp(temp)
    top_text, cell_of, mixer = load_design(cells_path, root)
    print(f"nf estimate: corner {os.environ.get('SIGNOFF_CORNER', '?')} at {temp:g} C, source resistor held at 290 K")

    def common(rf_source, lo):
        return bench_lines(header, cells_path, board, top_text, hold, rf_source, lo)

    def group(name):
        return classify(name, cell_of, mixer)

    env = spice_environment(folder)
    nodesets = enabled.enabled_nodesets("\n".join(frozen_lines(common)), folder, env, "nf_wake")
    return Setup(common, group, mixer, folder, env, nodesets)


def estimate(setup, gain, folder, if_log, if_frequency=F_NOISE_IF):
    """Figures from the finished RF-path and IF noise runs in folder, at one IF."""
    bands = rf_bands(folder, setup.group)
    require_groups(bands[1], RF_PATH, "nf_rf_1.raw")
    rf_shares = noise.rf_group_factors(bands)
    f_rf = noise.rf_noise_factor(bands, RF_PATH)

    psd, achieved = if_spectra(folder, if_log, setup.group, gain["levels"], if_frequency)
    s_if = noise.phase_average(psd, gain["weights"])
    if_term = noise.if_noise_term(s_if, gain["gain"])
    factor = noise.dsb_noise_factor(f_rf, if_term)
    figures = {
        "nf_dsb_db": noise.noise_figure_db(factor),
        "nf_gain_db": gain["gain_db"],
        "nf_gain_first_db": gain["gain_first_db"],
        "nf_f_rf": f_rf,
        "nf_rf_db": noise.noise_figure_db(f_rf),
        "nf_if_term": if_term,
        "nf_s_if_nv": math.sqrt(s_if) * 1e9,
        "nf_base_drift_mv": gain["base_drift"] * 1e3,
        "nf_freeze_error_mv": float(np.max(abs(achieved - gain["levels"]))) * 1e3,
    }
    return figures | {f"nf_share_{name}_db": value for name, value in shares_db(rf_shares, if_term).items()}


def run(merge=False):
    setup = prepare(merge)
    folder, env = setup.folder, setup.env
    gain_text, vemf = gain_deck(setup.common, setup.mixer, folder, setup.nodesets)
    runs = [start(gain_text, "nf_gain", folder, env), start(rf_noise_deck(setup.common, folder, setup.nodesets), "nf_rf", folder, env)]
    enabled.check_direct(finish(runs[0], folder), "nf_gain")
    finish(runs[1], folder)

    gain = gain_figures(folder, vemf, setup.mixer)
    if_log = finish(start(if_noise_deck(setup.common, setup.mixer, gain["levels"], folder, setup.nodesets), "nf_if", folder, env), folder)
    print_figures(estimate(setup, gain, folder, if_log))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--merged"]):
        print("usage: python3 -m measure.nf_bench [--merged]", file=sys.stderr)
        return 2
    try:
        run("--merged" in argv)
    except (BenchError, netlist.NetlistError, noise.NoiseFormatError, rawfile.RawFormatError, ValueError, KeyError, OSError) as problem:
        print(f"nf_bench: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
