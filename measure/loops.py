import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import enabled, netlist, rawfile
from .ngspice import BenchError, board_parts, environment, finish, print_figures, spice_environment, start, top_subckt

F_START = 1.0
F_STOP = 100e9
POINTS_PER_DECADE = 40
PROBED_BIAS = "loops_bias"
PROBED_TOP = "loops_top"
DECK = "loops"
OPERATING_POINT = ("op_vg_cg_v", "op_vbq_v", "op_supply_ma")

# bias ports of the interface, the same in bias and bias_iq
VG_CG_PORT = 3
VBQ_PORT = 4


@dataclasses.dataclass
class Top:
    """A top level that the bench can drive: its interface, its bias cell, and the bench's sources
    and loads on its pins (LO static, reference on, enable high)."""
    name: str
    ports: list
    bias: str
    bias_ports: int
    sources: list

    def dut(self, cell):
        """The instance line of the top, its pins on the bench's nets of the same names."""
        return f"xdut {' '.join('0' if port == 'vss' else port for port in self.ports)} {cell}"


IQ_TOP_PORTS = ["rfin", "lo2p", "lo2n", "ifip", "ifin", "ifqp", "ifqn", "iref", "en", "vdd_lna", "vdd_mix", "vdd_lo",
                "vdd_bias", "vss"]
TOPS = {
    "mote_quad": Top("mote_quad", netlist.TOP_PORTS, "bias", 9,
                     ["Xlo lop lon 0 lo_static", "Xiref iref 0 iref_src", "Ven en 0 {vdd}", "Xload ifp ifn 0 if_load"]),
    # the quadrature variant: the 2 f_LO static at the divider's clock pins, both paths' IF loads
    "mote_quad_iq": Top("mote_quad_iq", IQ_TOP_PORTS, "bias_iq", 11,
                        ["Xlo lo2p lo2n 0 lo_static", "Xiref iref 0 iref_src", "Ven en 0 {vdd}",
                         "Xloadi ifip ifin 0 if_load", "Xloadq ifqp ifqn 0 if_load"]),
}


@dataclasses.dataclass
class Loop:
    """One loop broken at a device terminal: the terminal moves to a new node (forward side) and
    the probe's voltage source joins it to the old node (return side)."""
    name: str
    about: str
    terminal: int            # node number on the device, from 0
    breaks: object           # (instances, ports) -> the devices that match

    @property
    def forward(self):
        return f"{self.name}_loop_forward"

    @property
    def source(self):
        return f"vloop_{self.name}"

    @property
    def injection(self):
        return f"iloop_{self.name}"


def cg_loop_driver(instances, ports):
    """The PMOS whose drain drives vg_cg (MFO)."""
    return [item for item in instances if netlist.is_mos(item) and "pmos" in item.model
            and len(item.nodes) >= 4 and item.nodes[0] == ports[VG_CG_PORT]]


def vbq_shunt_device(instances, ports):
    """The npn whose collector is vbq (QR)."""
    return [item for item in instances if netlist.is_npn(item) and len(item.nodes) >= 3 and item.nodes[0] == ports[VBQ_PORT]]


# Break the CG loop at MFO's drain, which every path into vg_cg shares. At the replica gate (MR),
# the path through the CG pair, the quad's base current, vbq and QC stays closed; at ff with wcs
# passives, 1.26 V and 85 C its gain passes one and the return ratio there starts at -180 deg.
LOOPS = (Loop("cg", "vg_cg replica loop, broken at the folding PMOS drain", 0, cg_loop_driver),
         Loop("vbq", "vbq shunt loop, broken at the shunt npn base", 1, vbq_shunt_device))


# PROBED NETLIST

def retarget(line, index, old, new):
    """The instance line with its node number index (from 0) moved from old to new."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positions = [number for number, word in enumerate(words[1:], start=1) if "=" not in word]
    if index >= len(positions) - 1 or words[positions[index]].lower() != old:
        raise BenchError(f"cannot find node {old} at terminal {index + 1} of {words[0]}")
    words[positions[index]] = new
    return " ".join(words)


def insert_probes(circuit, name, loops):
    """The subcircuit renamed, with each loop's device terminal moved to a new node and a Tian probe placed."""
    instances = circuit.instances()
    taken = set(circuit.ports) | {node for item in instances for node in item.nodes}
    body = list(circuit.body)
    probes = []
    for loop in loops:
        found = loop.breaks(instances, circuit.ports)
        if len(found) != 1:
            names = ", ".join(item.name for item in found) or "none"
            raise BenchError(f"the {loop.name} loop ({loop.about}) needs one device to break, found {names}")
        device = found[0]
        if loop.forward in taken:
            raise BenchError(f"the {circuit.name} netlist already uses the node name {loop.forward}")
        old = device.nodes[loop.terminal]
        lines = [number for number, line in enumerate(body) if netlist.parse_instance(line) == device]
        if len(lines) != 1:
            raise BenchError(f"{device.name} appears {len(lines)} times in the {circuit.name} netlist")
        body[lines[0]] = retarget(body[lines[0]], loop.terminal, old, loop.forward)
        probes += [f"* {loop.about}: {device.name} terminal {loop.terminal + 1} moved from {old}",
                   f"{loop.source} {loop.forward} {old} dc 0 ac 0",
                   f"{loop.injection} 0 {loop.forward} dc 0 ac 0"]
    return "\n".join([f".subckt {name} {' '.join(circuit.ports)}", *body, "* TIAN PROBES", *probes, f".ends {name}"])


def probed_bias(bias, loops=LOOPS, variant=TOPS["mote_quad"]):
    """The bias subcircuit as the netlist gives it, renamed, with a Tian probe in each loop."""
    if len(bias.ports) != variant.bias_ports:
        raise BenchError(f"the {variant.bias} subcircuit has {len(bias.ports)} ports, the interface {variant.bias_ports}")
    if bias.ports[VG_CG_PORT] != "vg_cg" or bias.ports[VBQ_PORT] != "vbq":
        raise BenchError(f"the {variant.bias} ports {VG_CG_PORT + 1} and {VBQ_PORT + 1} are not vg_cg and vbq, where the probes look for the loops")
    return insert_probes(bias, PROBED_BIAS, loops)


def probed_top(top, variant=TOPS["mote_quad"]):
    """The top's body as a new subcircuit whose bias instance is the probed copy."""
    if top.ports != variant.ports:
        raise BenchError(f"the top {top.name} has the ports {' '.join(top.ports)}, the interface {' '.join(variant.ports)}")
    biases = [item for item in top.instances() if item.model == variant.bias]
    if len(biases) != 1:
        raise BenchError(f"the top holds {len(biases)} {variant.bias} instances, not 1")
    bias = biases[0]
    body = []
    for line in top.body:
        if netlist.parse_instance(line) == bias:
            line = " ".join([bias.name, *bias.nodes, PROBED_BIAS])
        body.append(line)
    return "\n".join([f".subckt {PROBED_TOP} {' '.join(top.ports)}", *body, f".ends {PROBED_TOP}"]), bias.name


def load_design(cells_path, root, variant=TOPS["mote_quad"]):
    cells = netlist.subckts(cells_path.read_text())
    if variant.bias not in cells:
        raise BenchError(f"the netlist lacks .subckt {variant.bias}")
    top = top_subckt(root, variant.name)
    top_text, bias_instance = probed_top(top, variant)
    return probed_bias(cells[variant.bias], variant=variant), top_text, bias_instance


# DECK

def runs(loops=LOOPS):
    """(file name, loop, injection) for each AC run: voltage, then current, a loop."""
    return [(f"{DECK}_{loop.name}_{kind}.raw", loop, kind) for loop in loops for kind in ("voltage", "current")]


def ac_lines(path, loops):
    """Control lines: for each loop, one AC run with the probe's voltage source on, one with its
    current source on, every other probe source off; path is the probed instance's."""
    sources = [f"@v.{path}.{loop.source}[acmag]" for loop in loops] + [f"@i.{path}.{loop.injection}[acmag]" for loop in loops]
    lines = []
    for name, loop, kind in runs(loops):
        on = f"@v.{path}.{loop.source}[acmag]" if kind == "voltage" else f"@i.{path}.{loop.injection}[acmag]"
        lines += [f"* {loop.name} loop, {kind} injection",
                  *[f"alter {source}={1 if source == on else 0}" for source in sources],
                  f"ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
                  f"write {name} v({path}.{loop.forward}) i(v.{path}.{loop.source})",
                  "destroy all"]
    return lines


def circuit(header, cells, board, bias_text, top_text, variant=TOPS["mote_quad"]):
    return "\n".join([
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{board}"',
        bias_text,
        top_text,
        "",
        "Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies",
        "",
        "* SOURCES AND LOADS",
        "Rs rf_b 0 50",
        "Xlg rf_b rfin board_lg",
        *variant.sources,
        "",
        variant.dut(PROBED_TOP),
    ])


def deck(circuit_text, bias_instance, nodesets=(), loops=LOOPS):
    path = f"xdut.{bias_instance.lower()}"
    lines = [
        "loops: Tian probes in the bias loops, whole chain enabled, LO static",
        circuit_text,
        *nodesets,
        "",
        ".control",
        "set filetype=ascii",
        "op",
        f"let {OPERATING_POINT[0]} = v(xdut.vg_cg)",
        f"let {OPERATING_POINT[1]} = v(xdut.vbq)",
        f"let {OPERATING_POINT[2]} = -1000*(i(v.xsup.vlna) + i(v.xsup.vmix) + i(v.xsup.vlo) + i(v.xsup.vbias))",
        f"print {' '.join(OPERATING_POINT)}",
    ]
    lines += ac_lines(path, loops)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# LOOP GAIN

def tian_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain T (closed loop 1 + T) from the probe's two runs: v at the forward node, i through
    the probe source from the forward node, with 1 V injected, then 1 A into the forward node."""
    d = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    return d / (1 - d)


def read_run(path, node, branch):
    plots = [plot for plot in rawfile.read_ascii(path) if "frequency" in plot.vectors]
    if len(plots) != 1:
        raise BenchError(f"{path.name} holds {len(plots)} AC plots, not 1")
    plot = plots[0]
    missing = [name for name in (node, branch) if name not in plot.vectors]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    return plot["frequency"].real, plot[node], plot[branch]


def loop_gain(folder, loop, bias_path):
    node = f"v({bias_path}.{loop.forward})"
    branch = f"i(v.{bias_path}.{loop.source})"
    frequency, v_voltage, i_voltage = read_run(folder / f"{DECK}_{loop.name}_voltage.raw", node, branch)
    check, v_current, i_current = read_run(folder / f"{DECK}_{loop.name}_current.raw", node, branch)
    if frequency.shape != check.shape or not np.allclose(frequency, check, rtol=1e-9):
        raise BenchError(f"the {loop.name} loop's two runs have different frequencies")
    return frequency, tian_gain(v_voltage, i_voltage, v_current, i_current)


def margins(frequency, gain):
    """Low-frequency gain (dB), and the phase margin (deg) and frequency of the worst unity-gain
    crossing, phase unwrapped from the negative feedback at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise BenchError("the loop gain needs one frequency for each value, three at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise BenchError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("the frequencies are not positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise BenchError("the loop gain is zero at some frequency")
    low_db = 20 * math.log10(magnitude[0])
    if magnitude[0] <= 1:
        raise BenchError(f"the low-frequency loop gain is {low_db:.3g} dB: no unity-gain crossing")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise BenchError(f"the loop gain starts at {phase[0]:.1f} deg, not negative feedback")
    decibels = 20 * np.log10(magnitude)
    crossings = np.nonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))[0]
    if crossings.size == 0 or decibels[-1] > 0:
        raise BenchError(f"the loop gain is still {decibels[-1]:.3g} dB at {frequency[-1]:.3g} Hz: no unity-gain crossing found")
    found = []
    for index in crossings:
        share = decibels[index] / (decibels[index] - decibels[index + 1])
        logf = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180 + angle, 10 ** logf))
    margin, unity = min(found)
    return {"phase_margin_deg": margin, "unity_hz": unity, "low_gain_db": low_db}


def smaller_margin(results):
    """The smallest phase margin of the loops' results."""
    if not results:
        raise BenchError("no loop results")
    values = [result["phase_margin_deg"] for result in results.values()]
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a phase margin is not a finite number")
    return min(values)


# RUN

def operating_point(log):
    """The enabled point's figures as the deck printed them."""
    figures = {}
    for name in OPERATING_POINT:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise BenchError(f"the log holds {len(found)} values of {name}, not 1")
        figures[name] = float(found[0])
    return figures


def run(variant=TOPS["mote_quad"]):
    header, cells_path, folder = environment()
    root = Path.cwd()
    board = board_parts(root)
    bias_text, top_text, bias_instance = load_design(cells_path, root, variant)
    bias_path = f"xdut.{bias_instance.lower()}"
    env = spice_environment(folder)
    circuit_text = circuit(header, cells_path, board, bias_text, top_text, variant)
    nodesets = enabled.enabled_nodesets(circuit_text, folder, env, f"{DECK}_wake")
    log = finish(start(deck(circuit_text, bias_instance, nodesets), DECK, folder, env), folder)
    enabled.check_direct(log, DECK)
    figures = operating_point(log)
    results = {loop.name: margins(*loop_gain(folder, loop, bias_path)) for loop in LOOPS}
    for name, result in results.items():
        figures[f"{name}_phase_margin_deg"] = result["phase_margin_deg"]
        figures[f"{name}_unity_mhz"] = result["unity_hz"] / 1e6
        figures[f"{name}_low_gain_db"] = result["low_gain_db"]
    figures["phase_margin_deg"] = smaller_margin(results)
    print_figures(figures)


def main(argv=()):
    """python3 -m measure.loops [--top TOP]: the top level in ip/TOP.sp, mote_quad unless named."""
    argv = list(argv)
    top = "mote_quad"
    if argv[:1] == ["--top"] and len(argv) == 2:
        top = argv[1]
    elif argv:
        print(f"usage: python3 -m measure.loops [--top {' | '.join(TOPS)}]", file=sys.stderr)
        return 2
    if top not in TOPS:
        print(f"loops: no bench for the top {top!r}; known: {', '.join(TOPS)}", file=sys.stderr)
        return 2
    try:
        run(TOPS[top])
    except (BenchError, netlist.NetlistError, rawfile.RawFormatError, ValueError, KeyError, OSError) as problem:
        print(f"loops: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
