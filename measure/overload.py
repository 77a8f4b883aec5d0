"""Overload record: base-collector forward bias, conversion gain and compression of the quad with one
in-band tone at -60 (the small-signal reference), -30 and -20 dBm, the LO running (benches/overload.sp).

Every level starts from the same enabled point (an enable step from power-down, then a .nodeset of
every node). A level whose transient fails is printed as a failure and gives no figure; the bench
then exits non-zero after printing what the other levels gave."""
import os
import re
import sys
import time
from pathlib import Path

from . import benchpost, enabled, fourier, netlist
from .ngspice import BenchError, environment, finish, print_figures, spice_environment, start, top_subckt

LEVELS_DBM = (-60.0, -30.0, -20.0)
REFERENCE_DBM = -60.0
AT_ONCE = 2                  # ngspice runs at the same time
POLL_S = 1.0
DECK = "overload"
LEVEL_PARAM = re.compile(r"^(\.param\b.*\bpav_dbm=)(\S+)", re.M)
DUT_LINE = re.compile(r"^xdut\s+(.*)\smote_quad\s*$", re.M | re.I)


def level_tag(level):
    """-20.0 -> 'm20', the suffix of that level's figures and run folder."""
    if level != round(level):
        raise ValueError(f"levels are whole dBm, not {level}")
    return f"{'m' if level < 0 else 'p'}{abs(round(level))}"


def at_level(circuit, level):
    """The circuit with its available source power set to level."""
    if len(LEVEL_PARAM.findall(circuit)) != 1:
        raise BenchError("the deck needs exactly one .param line that sets pav_dbm")
    return LEVEL_PARAM.sub(lambda match: f"{match.group(1)}{level:g}", circuit)


# QUAD JUNCTIONS BY NET

def quad_junctions(core, top, dut_nodes):
    """{label: (base probe, collector probe)} of the quad transistors in the simulated mixer_core,
    found by their nets (extraction renumbers the devices and may split them into parallel cells)."""
    mixer = netlist.map_mixer(core)
    quad = [item for item in core.instances() if mixer.groups.get(item.name) == "quad"]
    pairs = sorted({(item.nodes[1], item.nodes[0]) for item in quad})
    if len(pairs) != 4:
        raise BenchError(f"the quad has {len(pairs)} base-collector pairs, not 4: {pairs}")
    cores = [item for item in top.instances() if item.model == "mixer_core"]
    if len(cores) != 1:
        raise BenchError(f"the top holds {len(cores)} mixer_core instances, not 1")
    if len(dut_nodes) != len(top.ports):
        raise BenchError(f"the deck's xdut has {len(dut_nodes)} nodes, the top {len(top.ports)} ports")
    outside = dict(zip(top.ports, dut_nodes))
    junctions = {}
    for base, collector in pairs:
        if base in core.ports:
            raise BenchError(f"quad base {base} is a port of mixer_core; the bench probes inner base nets")
        if collector not in core.ports:
            raise BenchError(f"quad collector {collector} is an inner net; the bench probes the IF ports")
        top_net = cores[0].nodes[core.ports.index(collector)]
        if top_net not in outside:
            raise BenchError(f"quad collector {collector} reaches {top_net}, which is no port of the top")
        label = f"{base}-{collector}"
        junctions[label] = (f"v(xdut.{cores[0].name}.{base})", f"v({outside[top_net]})")
    return junctions


# FIGURES OF ONE LEVEL

def worst_junction(t, base_collector, t_start, t_stop):
    """(label, volts): the largest v(base) - v(collector) over the window, of any junction."""
    if not base_collector:
        raise ValueError("no junction to judge")
    peaks = {}
    for label, vbc in base_collector.items():
        _, inside = fourier.window(t, vbc, t_start, t_stop)
        peaks[label] = float(inside.max())
    label = max(peaks, key=peaks.get)
    return label, peaks[label]


def level_figures(folder, junctions):
    """Gain, the gain of the window before, the IF's third harmonic against its fundamental, the drift of the IF's differential and common means, and the
    worst VBC of one run."""
    params = benchpost.read_params(folder / f"{DECK}.params")
    fif, vemf, t1, tw = benchpost._need(params, "fif", "vemf", "t1", "tw")
    table = benchpost.read_table(folder / f"{DECK}.dat")
    path = f"{DECK}.dat"
    t = benchpost.column(table, "time", path)
    if t[-1] < (t1 + tw) * (1 - 1e-9):
        raise ValueError(f"{path} stops at {t[-1]:g} s, before the window's end at {t1 + tw:g} s")
    ifp, ifn = benchpost.column(table, "v(ifp)", path), benchpost.column(table, "v(ifn)", path)
    vif = ifp - ifn
    reference = vemf / 2.0
    now = abs(fourier.phasor(t, vif, fif, t1, t1 + tw))
    before = abs(fourier.phasor(t, vif, fif, t1 - tw, t1))
    third = abs(fourier.phasor(t, vif, 3 * fif, t1, t1 + tw))
    vbc = {label: benchpost.column(table, base, path) - benchpost.column(table, collector, path)
           for label, (base, collector) in junctions.items()}
    label, worst = worst_junction(t, vbc, t1, t1 + tw)
    return {"gain_db": fourier.gain_db(now, reference),
            "gain_before_db": fourier.gain_db(before, reference),
            "if_h3_dbc": fourier.gain_db(third, now),
            "if_mean_drift_mv": 1e3 * fourier.window_drift(t, vif, t1, t1 + tw),
            # the collectors' common mean sets VBC, and a large tone moves it
            "if_cm_drift_mv": 1e3 * fourier.window_drift(t, (ifp + ifn) / 2, t1, t1 + tw),
            "vbc_max_v": worst,
            "worst_junction": label}


def compression_db(reference_gain_db, gain_db):
    """Gain at the small-signal reference less the gain at the level: positive when compressed."""
    return reference_gain_db - gain_db


def record(results, reference=REFERENCE_DBM):
    """Figures and plain lines from {level: figures dict or failure text}; a failed level gives none."""
    figures, lines = {}, []
    for level, result in results.items():
        tag = level_tag(level)
        if isinstance(result, str):
            lines.append(f"{level:g} dBm: FAILED, no figure: {result}")
            continue
        lines.append(f"{level:g} dBm: worst base-collector junction {result['worst_junction']} (base net - collector net)")
        for name in ("vbc_max_v", "gain_db", "gain_before_db", "if_h3_dbc", "if_mean_drift_mv", "if_cm_drift_mv"):
            figures[f"{name}_{tag}"] = result[name]
    base = results.get(reference)
    for level, result in results.items():
        if level == reference or isinstance(result, str):
            continue
        if not isinstance(base, dict):
            lines.append(f"{level:g} dBm: no compression, since the {reference:g} dBm reference failed")
            continue
        figures[f"compression_db_{level_tag(level)}"] = compression_db(base["gain_db"], result["gain_db"])
    return figures, lines


# RUNS

def run_levels(texts, folder, env, at_once=AT_ONCE):
    """Runs each level's deck in its own folder, at most at_once at a time: {level: log text or BenchError}."""
    waiting, running, done = list(texts), [], {}
    while waiting or running:
        while waiting and len(running) < at_once:
            level = waiting.pop(0)
            sub = folder / level_tag(level)
            sub.mkdir(exist_ok=True)
            for stale in (sub / f"{DECK}.dat", sub / f"{DECK}.params"):
                if stale.exists():
                    stale.unlink()
            running.append((level, sub, start(texts[level], DECK, sub, env)))
        ended = [entry for entry in running if entry[2][1].poll() is not None]
        if not ended:
            time.sleep(POLL_S)
            continue
        for entry in ended:
            running.remove(entry)
            level, sub, handle = entry
            try:
                log = finish(handle, sub)
                enabled.check_direct(log, f"{level:g} dBm")
                done[level] = log
            except BenchError as problem:
                done[level] = problem
    return done


def run():
    header, cells, folder = environment()
    root = Path.cwd()
    deck_path = root / "benches" / f"{DECK}.sp"
    if not deck_path.is_file():
        raise BenchError(f"cannot read {deck_path}")
    deck_text = deck_path.read_text()
    top = top_subckt(root)
    duts = DUT_LINE.findall(deck_text)
    if len(duts) != 1:
        raise BenchError(f"the deck needs one 'xdut ... mote_quad' line, it has {len(duts)}")
    junctions = quad_junctions(netlist.subckt(cells.read_text(), "mixer_core"), top, duts[0].lower().split())

    circuit, control = enabled.split_control(enabled.inline(deck_text, root, top.text()))
    circuit = f'.include "{header}"\n.include "{cells}"\n{circuit}'
    env = spice_environment(folder)
    # the enable step runs with the RF source quiet, so one woken state serves every level
    nodesets = enabled.enabled_nodesets(circuit, folder, env)
    title = deck_text.splitlines()[0]
    texts = {level: "\n".join([title, at_level(circuit, level), *nodesets, control]) + "\n" for level in LEVELS_DBM}
    logs = run_levels(texts, folder, env)

    results = {}
    for level in LEVELS_DBM:
        if isinstance(logs[level], BenchError):
            results[level] = str(logs[level])
            continue
        try:
            results[level] = level_figures(folder / level_tag(level), junctions)
        except (OSError, ValueError, KeyError) as problem:
            results[level] = f"no usable output: {problem}"
    figures, lines = record(results)
    print(f"overload: corner {os.environ.get('SIGNOFF_CORNER', '?')}, tone at 2.440 GHz, LO 2.438 GHz, IF 2 MHz")
    print("compression: the gain at -60 dBm less the gain at the level, in dB; positive means compressed, negative expanded")
    for line in lines:
        print(line)
    print_figures(figures)
    failed = [level for level, result in results.items() if isinstance(result, str)]
    if failed:
        raise BenchError(f"{', '.join(f'{level:g}' for level in failed)} dBm failed to simulate or to measure")


def main():
    try:
        run()
    except (BenchError, netlist.NetlistError, ValueError, KeyError, OSError) as problem:
        print(f"overload: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
