"""nf on the quadrature variant: mote_quad's DSB noise-figure estimate (measure.nf_bench) split by
path on mote_quad_iq's netlist, each path's NF at 1 MHz IF.

Both cores share the one secondary, so each path's estimate runs on the whole variant:
(a) RF path: .noise at f_RF and at the 3 f_LO and 5 f_LO sidebands with both quads frozen hard on,
    read at each path's IF pins as the current into a short (the IF output impedance from a test
    current); the source, Lg, pad, LNA, xfmr, the path's own CG pair and the other core's CG pair
    (its noise current also circulates through the shared secondary) make F_RF.
(b) Quad, loads, LO buffer: .noise at 1 MHz at each path's IF pins, both quads frozen together at
    32 phases of one LO period, each at the base voltage it had at that phase in the bench's own
    gain transient; each path weights the phases by the dwell of its own base waveform. Everything
    outside the RF path of (a) counts, the other core's devices and the divider included.
F = F_RF + S_IF / (2 A^2 4kT0 Rs), A the path's conversion gain from the source EMF, from the gain
transient with the 2 f_LO running through lo_div. The source resistor is held at 290 K.
"""
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import enabled, fourier, netlist, nf_bench, noise, rawfile
from .ngspice import BenchError, board_parts, environment, finish, print_figures, spice_environment, start, top_subckt

TOP = "mote_quad_iq"
TOP_PORTS = ["rfin", "lo2p", "lo2n", "ifip", "ifin", "ifqp", "ifqn", "iref", "en", "vdd_lna", "vdd_mix", "vdd_lo", "vdd_bias", "vss"]
CELLS = ("pad_rf", "lna", "xfmr", "mixer_core", "lo_div", "bias_iq")
CELL_GROUPS = {"pad_rf": "pad", "lna": "lna", "xfmr": "xfmr", "mixer_core": "mixer", "lo_div": "divider", "bias_iq": "bias"}
PATHS = {"i": ("ifip", "ifin"), "q": ("ifqp", "ifqn")}
OTHER = "_other"
RF_PATH = (*nf_bench.RF_PATH, "cg" + OTHER)
IF_GROUPS = nf_bench.IF_GROUPS
F_LO = nf_bench.F_LO
F_TEST_IF = nf_bench.F_TEST_IF
F_NOISE_IF = nf_bench.F_NOISE_IF
T_STOP = nf_bench.T_STOP
FROZEN_ON = nf_bench.FROZEN_ON
PHASES = nf_bench.PHASES
SUBCKT = "nf_top_iq"
BENCH_LOADS = {"xloadi": "i", "xloadq": "q"}


def base_ports(path):
    return f"nf_vbp_{path}", f"nf_vbn_{path}"


def sources(path):
    return f"vbp{path}", f"vbn{path}"


# SETUP

def split_top(top, name=SUBCKT):
    """The variant's top as a new subcircuit whose two mixer_core instances take vbp and vbn from
    ports of their own (nf_vbp_i, nf_vbn_i, nf_vbp_q, nf_vbn_q), with the vbq net brought out last.
    Returns (text, {instance: cell}, {path: core instance})."""
    if top.ports != TOP_PORTS:
        raise BenchError(f"the top's ports are {' '.join(top.ports)}, the interface {' '.join(TOP_PORTS)}")
    cores = [item for item in top.instances() if item.model == "mixer_core"]
    core_of = {}
    for path, (plus, minus) in PATHS.items():
        found = [item for item in cores if item.nodes[2:4] == [plus, minus]]
        if len(found) != 1:
            raise BenchError(f"{len(found)} mixer_core instances drive {plus} {minus}, not 1")
        core_of[path] = found[0]
    if len(cores) != 2:
        raise BenchError(f"the top holds {len(cores)} mixer_core instances, not 2")
    vbq = {item.nodes[7] for item in cores} | {item.nodes[8] for item in cores}
    if len(vbq) != 1:
        raise BenchError(f"the cores' vbp and vbn are not one net ({', '.join(sorted(vbq))}); the interface joins them to vbq")
    vbq = vbq.pop()
    if vbq in top.ports:
        raise BenchError(f"the top's vbq net {vbq} is one of its ports")
    taken = set(top.ports) | {node for item in top.instances() for node in item.nodes}
    extra = [port for path in PATHS for port in base_ports(path)]
    clash = [node for node in extra if node in taken]
    if clash:
        raise BenchError(f"the top already uses the node names {', '.join(clash)}")
    lines = {}
    for path, core in core_of.items():
        nodes = list(core.nodes)
        nodes[7], nodes[8] = base_ports(path)
        lines[core.name] = " ".join([core.name, *nodes, core.model])
    body = []
    for line in top.body:
        item = netlist.parse_instance(line)
        body.append(lines.get(item.name, line) if item else line)
    text = "\n".join([f".subckt {name} {' '.join([*top.ports, *extra, vbq])}", *body, f".ends {name}"])
    cells = {item.name: item.model for item in top.instances() if item.name.startswith("x")}
    unknown = {instance: cell for instance, cell in cells.items() if cell not in CELL_GROUPS}
    if unknown:
        raise BenchError(f"the top holds instances of cells outside the leaf list: {unknown}")
    return text, cells, {path: core.name for path, core in core_of.items()}


def load_design(cells_path, root):
    cells = netlist.subckts(cells_path.read_text())
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise BenchError(f"the netlist lacks .subckt {', '.join(missing)}")
    top_text, cell_of, core_of = split_top(top_subckt(root, TOP))
    return top_text, cell_of, core_of, netlist.map_mixer(cells["mixer_core"])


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
        "Xloadi ifip ifin 0 if_load",
        "Xloadq ifqp ifqn 0 if_load",
        "",
        f"xnf {' '.join(TOP_PORTS[:-1])} 0 {' '.join(port for path in PATHS for port in base_ports(path))} nf_vbq {SUBCKT}",
    ]


def base_sources():
    lines = []
    for path in PATHS:
        vbp, vbn = base_ports(path)
        source_p, source_n = sources(path)
        lines += [f"{source_p} {vbp} nf_vbq dc 0", f"{source_n} nf_vbq {vbn} dc 0"]
    return lines


def bases(mixer, core_of, path):
    core = core_of[path]
    return f"v(xnf.{core}.{mixer.base_p})", f"v(xnf.{core}.{mixer.base_n})"


def gain_deck(common, mixer, core_of, folder, nodesets=()):
    """The gain transient: tone at f_LO + 10 MHz, the 2 f_LO at its nominal 0.4 V p-p a side."""
    vemf = 2 * fourier.available_amplitude(nf_bench.P_AVAILABLE_DBM)
    saved = ["v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)", *(node for path in PATHS for node in bases(mixer, core_of, path))]
    lines = ["nf gain transient, both paths", *common(f"dc 0 sin(0 {vemf:.9g} {F_LO + F_TEST_IF:.9g})", f"Xlo lo2p lo2n 0 lo_src flo={2 * F_LO:.9g}"),
             *base_sources(),
             *nodesets,
             "",
             f".save {' '.join(saved)}",
             ".control",
             f"tran 5p {T_STOP:.9g} 0 5p",
             "set filetype=ascii",
             f"write {folder / 'nf_gain.raw'} {' '.join(saved)}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", vemf


def frozen_lines(common, nodesets=()):
    return [*common("dc 0 ac 1", "Xlo lo2p lo2n 0 lo_static"), *base_sources(), ".option sparse", *nodesets]


def rf_noise_deck(common, folder, nodesets=(), if_frequency=F_NOISE_IF):
    """Both quads frozen hard on; each path's RF-path noise, then each path's IF output impedance at
    the same sidebands from a test current across its pins."""
    tests = [f"Iz{path} {minus} {plus} dc 0 ac 0" for path, (plus, minus) in PATHS.items()]
    lines = ["nf RF-path noise, both quads frozen hard on", *frozen_lines(common, nodesets), *tests, ".control", "set filetype=ascii"]
    for path in PATHS:
        lines += [f"alter {source} dc={FROZEN_ON / 2:.6g}" for source in sources(path)]
    for path, (plus, minus) in PATHS.items():
        for harmonic in noise.HARMONICS:
            low, high = nf_bench.sidebands(harmonic, if_frequency)
            lines += [f"noise v({plus},{minus}) vrf lin 2 {low:.9g} {high:.9g} 1",
                      "setplot noise1",
                      f"write {folder / f'nf_rf_{path}_{harmonic}.raw'}",
                      "destroy all"]
    lines.append("alter @vrf[acmag] = 0")
    for path, (plus, minus) in PATHS.items():
        lines += [f"alter @iz{other}[acmag] = {1 if other == path else 0}" for other in PATHS]
        for harmonic in noise.HARMONICS:
            for side, frequency in zip(("low", "high"), nf_bench.sidebands(harmonic, if_frequency)):
                lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                          f"write {folder / f'nf_z_{path}_{harmonic}_{side}.raw'} v({plus}) v({minus})",
                          "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def if_noise_deck(common, mixer, core_of, levels, folder, nodesets=(), if_frequency=F_NOISE_IF):
    """levels: {path: 32 base voltages}, the two quads frozen together at each phase; one .noise a
    path a phase."""
    count = {len(values) for values in levels.values()}
    if set(levels) != set(PATHS) or len(count) != 1:
        raise BenchError(f"the frozen levels need one list a path, of one length: {levels}")
    lines = ["nf IF noise, both quads frozen at the LO phases", *frozen_lines(common, nodesets), ".control", "set filetype=ascii"]
    for phase in range(count.pop()):
        lines.append(f"* phase {phase}")
        for path in PATHS:
            half = levels[path][phase] / 2
            lines += [f"alter {source} dc={half:.9g}" for source in sources(path)]
        lines.append("op")
        for path in PATHS:
            level = levels[path][phase]
            plus, minus = bases(mixer, core_of, path)
            lines += [f"let half_{path} = {level / 2:.9g} + ({level:.9g} - ({plus} - {minus}))/2"]
        for path in PATHS:
            lines += [f"alter {source} dc=$&half_{path}" for source in sources(path)]
        lines.append("op")
        for path in PATHS:
            plus, minus = bases(mixer, core_of, path)
            lines += [f"let nf_base_{path}_{phase:02d} = {plus} - {minus}", f"print nf_base_{path}_{phase:02d}"]
        lines.append("destroy all")
        for path, (plus, minus) in PATHS.items():
            lines += [f"noise v({plus},{minus}) vrf lin 1 {if_frequency:.9g} {if_frequency:.9g} 1",
                      "setplot noise1",
                      f"write {folder / f'nf_if_{path}_{phase:02d}.raw'}",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES

def classify(name, path, cell_of, core_of, mixer):
    """The noise group of a generator, seen from one path's IF: the other core's devices and the
    other path's bench load carry the suffix _other."""
    parts = name.split(".")
    if len(parts) == 1:
        return nf_bench.BENCH_GROUPS.get(parts[0], "bench")
    chain = parts[1:]
    if chain[0] != "xnf":
        if chain[0] in BENCH_LOADS:
            return "loads" if BENCH_LOADS[chain[0]] == path else "loads" + OTHER
        return nf_bench.BENCH_GROUPS.get(chain[0], "bench")
    if len(chain) < 3 or chain[1] not in cell_of:
        return "top"
    group = CELL_GROUPS[cell_of[chain[1]]]
    if group != "mixer":
        return group
    if chain[2] not in mixer.groups:
        raise BenchError(f"noise generator {name} lies in no known mixer_core device")
    return mixer.groups[chain[2]] + ("" if chain[1] == core_of[path] else OTHER)


def gain_figures(folder, vemf, mixer, core_of):
    """{path: gain figures} from the gain transient; both paths' levels sampled at the same phases."""
    plots = [plot for plot in rawfile.read_ascii(folder / "nf_gain.raw") if "time" in plot.vectors]
    if len(plots) != 1:
        raise BenchError(f"nf_gain.raw holds {len(plots)} transient plots")
    plot = plots[0]
    t = plot["time"].real
    if t[-1] < T_STOP * (1 - 1e-9):
        raise BenchError(f"the gain transient stopped at {t[-1]:g} s")
    period = 1 / F_TEST_IF
    lo_periods = math.floor(period * F_LO + 1e-9)
    lo_start = T_STOP - lo_periods / F_LO
    reference = vemf / 2
    figures = {}
    for path, (plus, minus) in PATHS.items():
        vif = plot[f"v({plus})"].real - plot[f"v({minus})"].real
        node_p, node_n = bases(mixer, core_of, path)
        bp, bn = plot[node_p].real, plot[node_n].real
        second = fourier.phasor(t, vif, F_TEST_IF, period, 2 * period)
        first = fourier.phasor(t, vif, F_TEST_IF, 0.0, period)
        levels = noise.lo_phase_levels(t, bp - bn, F_LO, lo_start, T_STOP, PHASES)
        tw, dw = fourier.window(t, bp - bn, lo_start, T_STOP)
        figures[path] = {"gain": abs(second) / vemf, "gain_db": fourier.gain_db(abs(second), reference),
                         "gain_first_db": fourier.gain_db(abs(first), reference),
                         "base_drift": fourier.window_drift(t, (bp + bn) / 2, period, 2 * period),
                         "levels": levels, "weights": noise.dwell_weights(levels, tw, dw)}
    return figures


def output_impedance(folder, path, harmonic):
    plus, minus = PATHS[path]
    values = []
    for side in ("low", "high"):
        name = folder / f"nf_z_{path}_{harmonic}_{side}.raw"
        plots = [plot for plot in rawfile.read_ascii(name) if "frequency" in plot.vectors]
        if len(plots) != 1 or plots[0]["frequency"].size != 1:
            raise BenchError(f"{name.name} should hold one .ac point")
        values.append(complex(plots[0][f"v({plus})"][0] - plots[0][f"v({minus})"][0]))
    return np.array(values)


def rf_bands(folder, path, group):
    """{harmonic: {group: PSD}} of the current that each band drives into the path's shorted IF."""
    bands = {}
    for harmonic in noise.HARMONICS:
        name = f"nf_rf_{path}_{harmonic}.raw"
        spectra = noise.read_noise_output(folder / name)
        if len(spectra) != 1 or spectra[0].frequency.size != 2:
            raise BenchError(f"{name} should hold one analysis of two sidebands")
        bands[harmonic] = noise.group_psd(spectra[0], group, scale=noise.norton_scale(output_impedance(folder, path, harmonic)))
    return bands


def if_spectra(folder, log_text, path, group, levels, if_frequency=F_NOISE_IF):
    psd, achieved = [], []
    for phase in range(len(levels)):
        name = f"nf_if_{path}_{phase:02d}.raw"
        spectra = noise.read_noise_output(folder / name)
        if len(spectra) != 1:
            raise BenchError(f"{name} should hold one analysis")
        spectrum = spectra[0]
        spectrum.index(if_frequency)
        sums = noise.group_psd(spectrum, group)
        nf_bench.require_groups(sums, IF_GROUPS, name)
        psd.append(sum(value for key, value in sums.items() if key not in RF_PATH))
        found = re.findall(rf"(?m)^nf_base_{path}_{phase:02d}\s*=\s*(\S+)", log_text)
        if len(found) != 1:
            raise BenchError(f"the IF noise log lacks the {path} base voltage of phase {phase}")
        achieved.append(float(found[0]))
    return np.array(psd), np.array(achieved)


def shares_db(rf_shares, if_term):
    """Each group's step in NF along the chain; they add up to the path's NF."""
    steps, factor = {}, 0.0
    for group in (*RF_PATH, "if"):
        before = factor
        factor += if_term if group == "if" else rf_shares.get(group, 0.0)
        steps[group] = 10 * math.log10(factor) - (10 * math.log10(before) if before > 0 else 0.0)
    return steps


def path_estimate(folder, path, group, gain, if_log, if_frequency=F_NOISE_IF):
    """One path's figures from the finished runs in folder; group: generator -> group for that path."""
    bands = rf_bands(folder, path, group)
    nf_bench.require_groups(bands[1], RF_PATH, f"nf_rf_{path}_1.raw")
    rf_shares = noise.rf_group_factors(bands)
    f_rf = noise.rf_noise_factor(bands, RF_PATH)
    psd, achieved = if_spectra(folder, if_log, path, group, gain["levels"], if_frequency)
    s_if = noise.phase_average(psd, gain["weights"])
    if_term = noise.if_noise_term(s_if, gain["gain"])
    factor = noise.dsb_noise_factor(f_rf, if_term)
    figures = {
        f"nf_dsb_{path}_db": noise.noise_figure_db(factor),
        f"nf_gain_{path}_db": gain["gain_db"],
        f"nf_gain_first_{path}_db": gain["gain_first_db"],
        f"nf_f_rf_{path}": f_rf,
        f"nf_rf_{path}_db": noise.noise_figure_db(f_rf),
        f"nf_if_term_{path}": if_term,
        f"nf_s_if_{path}_nv": math.sqrt(s_if) * 1e9,
        f"nf_base_drift_{path}_mv": gain["base_drift"] * 1e3,
        f"nf_freeze_error_{path}_mv": float(np.max(abs(achieved - gain["levels"]))) * 1e3,
    }
    return figures | {f"nf_share_{name}_{path}_db": value for name, value in shares_db(rf_shares, if_term).items()}


@dataclasses.dataclass
class Setup:
    common: object
    cell_of: dict
    core_of: dict
    mixer: object
    folder: Path
    env: dict
    nodesets: list

    def group(self, path):
        return lambda name: classify(name, path, self.cell_of, self.core_of, self.mixer)


def prepare(merge=False):
    header, cells_path, folder = environment()
    if merge:
        cells_path = enabled.merged_cells(cells_path, folder)
    root = Path.cwd()
    board = board_parts(root)
    temp = nf_bench.corner_temperature(header.read_text())
    hold = noise.source_hold_dtemp(temp)
    top_text, cell_of, core_of, mixer = load_design(cells_path, root)
    print(f"nf estimate by path: corner {os.environ.get('SIGNOFF_CORNER', '?')} at {temp:g} C, source resistor held at 290 K")

    def common(rf_source, lo):
        return bench_lines(header, cells_path, board, top_text, hold, rf_source, lo)

    env = spice_environment(folder)
    nodesets = enabled.enabled_nodesets("\n".join(frozen_lines(common)), folder, env, "nf_wake")
    return Setup(common, cell_of, core_of, mixer, folder, env, nodesets)


def run(merge=False):
    setup = prepare(merge)
    folder, env = setup.folder, setup.env
    gain_text, vemf = gain_deck(setup.common, setup.mixer, setup.core_of, folder, setup.nodesets)
    runs = [start(gain_text, "nf_gain", folder, env), start(rf_noise_deck(setup.common, folder, setup.nodesets), "nf_rf", folder, env)]
    enabled.check_direct(finish(runs[0], folder), "nf_gain")
    finish(runs[1], folder)
    gains = gain_figures(folder, vemf, setup.mixer, setup.core_of)
    levels = {path: gains[path]["levels"] for path in PATHS}
    if_log = finish(start(if_noise_deck(setup.common, setup.mixer, setup.core_of, levels, folder, setup.nodesets), "nf_if", folder, env), folder)
    figures = {}
    for path in PATHS:
        figures |= path_estimate(folder, path, setup.group(path), gains[path], if_log)
    print_figures(figures)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--merged"]):
        print("usage: python3 -m measure.nf_iq [--merged]", file=sys.stderr)
        return 2
    try:
        run("--merged" in argv)
    except (BenchError, netlist.NetlistError, noise.NoiseFormatError, rawfile.RawFormatError, ValueError, KeyError, OSError) as problem:
        print(f"nf_iq: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
