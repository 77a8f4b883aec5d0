"""The quadrature variant's iq bench: both paths' gain, their gain and phase error, the ideal I/Q
combination's image rejection, at the nominal and at half the 2 f_LO amplitude; the divider's
swing at the cores' LO pins; active power, each supply pin's beside the sum. Its own wake with the
2 f_LO static prints wake_static_mv (the row static_clock reads the wake-up bench's).

Sign convention: the tone sits above the LO and Q's LO lags I's by 90 deg, so the Q path's IF
leads the I path's by 90 deg. phase_error_deg = phase(Q) - phase(I) - 90 deg, wrapped into
(-180, 180]; positive means Q leads by more than 90 deg. With the Q pair swapped it reads near
+-180 deg and the image rejection turns into its reciprocal.

At corners: a 10 MHz test IF, two periods, the second projected. Mismatch samples (SIGNOFF_SEED
set): a 50 MHz test IF over 40 ns, nominal amplitude only; with --record (make iq_record) the
samples too run at 10 MHz over 200 ns.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import benchpost, enabled, fourier, netlist
from .quadrature import gain_error_db, image_rejection_db, phase_error_deg, quadrature, wrap_deg  # noqa: F401
from .ngspice import BenchError, environment, finish, spice_environment, start, top_subckt

TOP = "mote_quad_iq"
DECK = "benches/iq.sp"
IF_CORNER = 10e6
IF_SAMPLE = 50e6
STEP = 5e-12
PARAM_LINE = re.compile(r"^\.param flo=\S+ fif=\S+ pav_dbm=\S+ vamp2=\S+ tstop=\S+ tmax=\S+$", re.M)
NOMINAL_VAMP = 0.2          # 0.4 V p-p a side, board.sp's lo_src
SUPPLIES = ("vlna", "vmix", "vlo", "vbias")
STATIC_FROM = 1e-6          # the static-clock window opens at the wake-up row's limit
PATHS = {"i": ("v(ifip)", "v(ifin)"), "q": ("v(ifqp)", "v(ifqn)")}
LO_PINS = ("v(xdut.loip)", "v(xdut.loin)", "v(xdut.loqp)", "v(xdut.loqn)")


def swing_pp(t, y, t_start, t_stop):
    """Peak-to-peak of y inside [t_start, t_stop]."""
    _, yw = fourier.window(t, y, t_start, t_stop)
    return float(np.max(yw) - np.min(yw))


# RECORDS

def path_figures(params, table, suffix=""):
    """The figures of one run's record (its params and table)."""
    fif, vemf = benchpost._need(params, "fif", "vemf")
    if not (fif > 0 and vemf > 0):
        raise ValueError(f"bad record: fif {fif}, vemf {vemf}")
    t = benchpost.column(table, "time")
    period = 1.0 / fif
    if t[-1] < 2 * period * (1 - 1e-6):
        raise ValueError(f"the run ends at {t[-1]:g} s, before two IF periods of {fif:g} Hz")
    reference = vemf / 2.0
    phasors, figures = {}, {}
    for path, (plus, minus) in PATHS.items():
        vif = benchpost.column(table, plus) - benchpost.column(table, minus)
        phasors[path] = fourier.phasor(t, vif, fif, period, 2 * period)
        first = fourier.phasor(t, vif, fif, 0.0, period)
        figures[f"gain_{path}{suffix}_db"] = fourier.gain_db(abs(phasors[path]), reference)
        figures[f"gain_{path}_first{suffix}_db"] = fourier.gain_db(abs(first), reference)
    error_db, error_deg, irr = quadrature(phasors["i"], phasors["q"])
    figures[f"gain_error{suffix}_db"] = error_db
    figures[f"gain_error_abs{suffix}_db"] = abs(error_db)
    figures[f"phase_error{suffix}_deg"] = error_deg
    figures[f"phase_error_abs{suffix}_deg"] = abs(error_deg)
    figures[f"irr{suffix}_db"] = irr
    swings = [swing_pp(t, benchpost.column(table, pin), period, 2 * period) for pin in LO_PINS]
    figures[f"lo_swing{suffix}_v"] = min(swings)
    # the settling check of the divider's start: the LO fundamental of each differential output in
    # the window against the half period before it, in percent, the larger move of the two
    flo = benchpost._need(params, "flo")[0]
    moves = []
    for plus, minus in (LO_PINS[:2], LO_PINS[2:]):
        wave = benchpost.column(table, plus) - benchpost.column(table, minus)
        window = abs(benchpost._phasor_near(t, wave, flo, period, 2 * period))
        earlier = abs(benchpost._phasor_near(t, wave, flo, period / 2, period))
        if earlier <= 0:
            raise ValueError("no LO at the cores' pins in the half period before the window")
        moves.append(100.0 * (window / earlier - 1.0))
    figures[f"lo_drift{suffix}_pct"] = max(moves, key=abs)
    return figures


def run_figures(folder, name, suffix=""):
    return path_figures(benchpost.read_params(folder / f"{name}.params"), benchpost.read_table(folder / f"{name}.dat"), suffix)


def static_clock_mv(table, t_from=STATIC_FROM):
    """As benchpost.static_clock_mv: the row's figure comes from the wake-up bench; the iq bench
    prints the same measure of its own wake (wake_static_mv, unbinding), since a divider that runs
    free there would leave an RF snapshot for the nodesets."""
    return benchpost.static_clock_mv(table, t_from)


def power_pins_mw(table, vdd, t_start, t_stop):
    """Mean power of each supply pin over the window, {pin: mW}; current out of the source is drawn."""
    t = benchpost.column(table, "time")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"bad supply voltage {vdd}")
    return {supply: -1e3 * vdd * fourier.mean(t, benchpost.column(table, f"i(v.xsup.{supply})"), t_start, t_stop)
            for supply in SUPPLIES}


def power_mw(table, vdd, t_start, t_stop):
    """Mean power of the four supply pins over the window."""
    return sum(power_pins_mw(table, vdd, t_start, t_stop).values())


# BENCH

def deck_text(template, fif, vamp2, tstop):
    if len(PARAM_LINE.findall(template)) != 1:
        raise BenchError(f"{DECK} needs one line '.param flo=... fif=... pav_dbm=... vamp2=... tstop=... tmax=...'")
    line = f".param flo=2.438e9 fif={fif:g} pav_dbm=-60 vamp2={vamp2:g} tstop={tstop:g} tmax={STEP:g}"
    return PARAM_LINE.sub(line, template)


def parts(merge=False):
    header, cells, folder = environment()
    if merge:
        cells = enabled.merged_cells(cells, folder)
    root = Path.cwd()
    path = root / DECK
    if not path.is_file():
        raise BenchError(f"cannot read {path}")
    template = path.read_text()
    top_text = top_subckt(root, TOP).text()
    circuit, control = enabled.split_control(enabled.inline(template, root, top_text, TOP))
    circuit = f'.include "{header}"\n.include "{cells}"\n{circuit}'
    return template.splitlines()[0], circuit, control, folder


def wake(circuit, folder, env):
    """The enable step from power-down with the 2 f_LO static; its node voltages as .nodesets, and
    the divider outputs and IFs written for the static-clock figure."""
    ic_path = folder / "wake.ic"
    if ic_path.exists():
        ic_path.unlink()
    nodes = " ".join([*LO_PINS, *(node for pair in PATHS.values() for node in pair)])
    text = "\n".join(["enabled point: enable step from power-down, 2 f_LO static", enabled.wake_circuit(circuit),
                      ".control", f"tran {enabled.WAKE_STEP:g} {enabled.WAKE_STOP:g}", f"wrnodev {ic_path}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata wake.dat {nodes}", ".endc", ".end"]) + "\n"
    finish(start(text, "wake", folder, env), folder)
    if not ic_path.is_file():
        raise BenchError("the enable step wrote no wake.ic")
    return enabled.nodesets(ic_path.read_text())


def simulate(title, circuit, control, nodesets, folder, env, name, fif, vamp2, tstop):
    control = control.replace(" iq.", f" {name}.")
    text = "\n".join([title, deck_text(circuit, fif, vamp2, tstop), *nodesets, control])
    log = finish(start(text + "\n", name, folder, env), folder)
    enabled.check_direct(log, name)
    return log


def run(merge=False, record=False):
    """record: mismatch samples at the corners' 10 MHz test IF over two periods (make iq_record)."""
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise BenchError("SIGNOFF_VDD is not set")
    if merge and sample:
        print("note: a mismatch sample reads the extracted cores whole, each finger with its own draw")
    title, circuit, control, folder = parts(merge and not sample)
    env = spice_environment(folder)
    lines = wake(circuit, folder, env)
    figures = {"wake_static_mv": static_clock_mv(benchpost.read_table(folder / "wake.dat"))}
    fif = IF_SAMPLE if sample and not record else IF_CORNER
    tstop = 2.0 / fif
    simulate(title, circuit, control, lines, folder, env, "iq", fif, NOMINAL_VAMP, tstop)
    figures |= run_figures(folder, "iq")
    pins = power_pins_mw(benchpost.read_table(folder / "iq.sup"), vdd, 1.0 / fif, 2.0 / fif)
    figures["power_mw"] = sum(pins.values())
    figures |= {f"power_{supply[1:]}_mw": value for supply, value in pins.items()}
    if not sample:
        simulate(title, circuit, control, lines, folder, env, "iq_half", fif, NOMINAL_VAMP / 2, tstop)
        figures |= run_figures(folder, "iq_half", "_half")
    figures["fif_mhz"] = fif / 1e6
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(set(argv)) != len(argv) or not set(argv) <= {"--merged", "--record"}:
        print("usage: python3 -m measure.iq [--merged] [--record]", file=sys.stderr)
        return 2
    try:
        figures = run(merge="--merged" in argv, record="--record" in argv)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is not a finite number")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (BenchError, netlist.NetlistError, OSError, ValueError, KeyError) as problem:
        print(f"iq: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
