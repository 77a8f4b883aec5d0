import re
import sys
from pathlib import Path

from . import benchpost, netlist
from .ngspice import BenchError, environment, finish, spice_environment, start, top_subckt

# From scratch, Newton needs gmin or source stepping at every corner and still fails at some
# mismatch samples and crossings. Solved first in a fresh run, the power-down point converged at
# every corner, crossing and sample tried, so each enabled bench first wakes its own circuit from
# it, LO static and RF quiet, and starts from that state.
WAKE_STOP = 3e-6            # six times the slowest wake-up seen (0.46 us at ss_cold)
WAKE_STEP = 1e-9
ENABLE_LINE = re.compile(r"^Ven en 0 .*$", re.M)
SUPPLIES = ("vlna", "vmix", "vlo", "vbias")
LO_LINE = re.compile(r"^Xlo (\S+) (\S+) 0 lo_\w+.*$", re.M)
RF_LINE = re.compile(r"^Vrf (\S+) (\S+) .*$", re.M)
IC_LINE = re.compile(r"^\.ic v\(([\w.]+)\) = (\S+)$")
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.I)
ANALYSIS = re.compile(r"^Doing analysis at", re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def wake_circuit(circuit, ramp=False):
    """The bench's own circuit with the LO static and the RF source quiet, and the enable stepped up at
    10 ns, or held high while the supplies ramp."""
    if len(ENABLE_LINE.findall(circuit)) != 1:
        raise BenchError("the bench needs exactly one enable source 'Ven en 0 ...'")
    if len(LO_LINE.findall(circuit)) > 1 or len(RF_LINE.findall(circuit)) > 1:
        raise BenchError("the bench has more than one LO or RF source")
    enable = "Ven en 0 {vdd}\n.csparam wake_vdd={vdd}" if ramp else "Ven en 0 pwl(0 0 10n 0 10.1n {vdd})"
    circuit = ENABLE_LINE.sub(enable, circuit)
    circuit = LO_LINE.sub(r"Xlo \1 \2 0 lo_static", circuit)
    return RF_LINE.sub(r"Vrf \1 \2 dc 0", circuit)


def ramp_lines():
    """Control lines that ramp every supply pin from 0 over 0.5 us."""
    lines = ["let ramp = vector(6)", "let ramp[1] = 0", "let ramp[2] = 0.5u", "let ramp[3] = wake_vdd",
             "let ramp[4] = 1", "let ramp[5] = wake_vdd"]
    return lines + [f"alter @v.xsup.{supply}[pwl] = ramp" for supply in SUPPLIES]


def wake_deck(circuit, ic_path, ramp=False):
    title = "enabled point: supply ramp with the enable high" if ramp else "enabled point: enable step from power-down"
    return "\n".join([title, wake_circuit(circuit, ramp), ".control", *(ramp_lines() if ramp else []),
                      f"tran {WAKE_STEP:g} {WAKE_STOP:g}", f"wrnodev {ic_path}", ".endc", ".end"]) + "\n"


def nodesets(ic_text, per_line=8):
    """.nodeset lines from the node voltages that wrnodev wrote; the LO source's own nodes are left out."""
    values = []
    for line in ic_text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unreadable node voltage line: {line!r}")
        node, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"not a number in {line!r}") from None
        if number != number or abs(number) > 10:
            raise BenchError(f"node {node} ends the enable step at {value} V")
        if not node.startswith("xlo."):
            values.append(f"v({node})={number:.6g}")
    if len(values) < 10:
        raise BenchError(f"the enable step left {len(values)} node voltages")
    return [".nodeset " + " ".join(values[first:first + per_line]) for first in range(0, len(values), per_line)]


def enabled_nodesets(circuit, folder, env, name="wake", ramp=False):
    ic_path = folder / f"{name}.ic"
    if ic_path.exists():
        ic_path.unlink()
    finish(start(wake_deck(circuit, ic_path, ramp), name, folder, env), folder)
    if not ic_path.is_file():
        raise BenchError(f"the enable step wrote no {ic_path.name}")
    return nodesets(ic_path.read_text())


def check_direct(log_text, name, first_only=False):
    """The analyses (or the first alone) must start from the nodeset itself; a fallback means the woken
    state did not hold."""
    if first_only:
        starts = [match.start() for match in ANALYSIS.finditer(log_text)]
        if not starts:
            raise BenchError(f"{name}: the log shows no analysis")
        log_text = log_text[:starts[1]] if len(starts) > 1 else log_text
    found = FALLBACK.search(log_text)
    if found:
        raise BenchError(f"{name}: the operating point needed '{found.group(0)}' despite the nodeset")


# DECK BENCHES

def inline(deck_text, root, top_text, top="mote_quad"):
    """The deck's circuit, its includes resolved: the top from ip/TOP.sp without the cells it includes."""
    lines = []
    for line in deck_text.splitlines()[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if not match:
            lines.append(line)
        elif match.group(1) == f"ip/{top}.sp":
            lines.append(top_text)
        else:
            path = root / match.group(1)
            if not path.is_file():
                raise BenchError(f"cannot read {path}")
            lines.append(f'.include "{path}"')
    return "\n".join(lines)


def split_control(circuit):
    parts = re.split(r"^\.control\s*$", circuit, flags=re.M)
    if len(parts) != 2:
        raise BenchError("the deck needs one .control block")
    return parts[0], ".control" + parts[1]


def merged_cells(cells, folder):
    """The cells with the extracted mixer core's parallel fingers merged (netlist.merge_parallel), in
    the run folder. Exact at a corner; not for mismatch samples, where each finger draws its own."""
    text, before, after = netlist.merge_parallel(cells.read_text(), "mixer_core")
    path = folder / "cells_merged.spice"
    path.write_text(text)
    print(f"note: mixer_core fingers merged, {before} MOS instances into {after}")
    return path


def deck_path(root, bench, top="mote_quad"):
    """benches/BENCH.sp for mote_quad; benches/TOP/BENCH.sp for a variant's own top."""
    return root / "benches" / f"{bench}.sp" if top == "mote_quad" else root / "benches" / top / f"{bench}.sp"


def bench_parts(bench, merge=False, top="mote_quad"):
    """A bench deck of benches/ as (title, circuit with the signoff header and cells, control block, run folder)."""
    header, cells, folder = environment()
    if merge:
        cells = merged_cells(cells, folder)
    root = Path.cwd()
    path = deck_path(root, bench, top)
    if not path.is_file():
        raise BenchError(f"cannot read {path}")
    top_text = top_subckt(root, top).text()
    deck_text = path.read_text()
    circuit, control = split_control(inline(deck_text, root, top_text, top))
    circuit = f'.include "{header}"\n.include "{cells}"\n{circuit}'
    return deck_text.splitlines()[0], circuit, control, folder


def add_control(control, lines):
    """The control block with more lines before its .endc."""
    parts = re.split(r"^\.endc\s*$", control, flags=re.M)
    if len(parts) != 2:
        raise BenchError("the control block needs one .endc")
    return "\n".join([parts[0].rstrip("\n"), *lines, ".endc" + parts[1]])


def run(bench, ramp=False, extra_control=(), merge=False, plain=False, top="mote_quad"):
    """Run a bench deck from the enabled point (or, plain, as it stands: a bench that starts from
    power-down itself); merge: with the mixer core's fingers merged, at corners only; top: the
    top level in ip/TOP.sp, its decks in benches/TOP/."""
    title, circuit, control, folder = bench_parts(bench, merge, top)
    env = spice_environment(folder)
    if extra_control:
        control = add_control(control, extra_control)

    lines = [] if plain else enabled_nodesets(circuit, folder, env, ramp=ramp)
    text = "\n".join([title, circuit, *lines, control]) + "\n"
    log = finish(start(text, bench, folder, env), folder)
    # a bench woken by the ramp takes its enabled point first; its own transients start from power-down
    if not plain:
        check_direct(log, bench, first_only=ramp)
    figures = dict(FIGURE.findall(log))
    post = benchpost.TOP_BENCHES.get((top, bench), benchpost.BENCHES.get(bench))
    if post:
        figures |= {name: f"{value:.6g}" for name, value in post(folder).items()}
    if not figures:
        raise BenchError(f"{bench} printed no figure")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return figures


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    top = "mote_quad"
    if "--top" in argv:
        at = argv.index("--top")
        if at + 1 >= len(argv) or not re.fullmatch(r"\w+", argv[at + 1]):
            print("enabled: --top needs the name of a top level in ip/", file=sys.stderr)
            return 2
        top = argv[at + 1]
        del argv[at:at + 2]
    options = {"--from-ramp", "--merged", "--plain"}
    names = [word for word in argv if word not in options]
    if len(names) != 1 or names[0].startswith("-") or ("--plain" in argv and "--from-ramp" in argv):
        print("usage: python3 -m measure.enabled BENCH [--from-ramp | --plain] [--merged] [--top TOP]", file=sys.stderr)
        return 2
    try:
        run(names[0], "--from-ramp" in argv, merge="--merged" in argv, plain="--plain" in argv, top=top)
    except (BenchError, netlist.NetlistError, OSError, ValueError, KeyError) as problem:
        print(f"enabled: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
