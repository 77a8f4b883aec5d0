"""Figures of the transient benches, from the files their decks write in SIGNOFF_DIR."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import fourier, quadrature
from measure.settle import worst_settle

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path):
    """A file written by ngspice's wrdata with wr_vecnames and wr_singlescale: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data rows")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path} line {number}: {len(words)} columns under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number in {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds nan or inf")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_params(path):
    """Lines 'name = number' that a deck printed to a file: {name: float}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({_NUMBER})\s*", line)
        if not match:
            raise ValueError(f"{path} line {number}: not 'name = number': {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def column(table, name, path="the table"):
    if name not in table:
        raise KeyError(f"{path} has no column {name}; it has {', '.join(sorted(table))}")
    return table[name]


def _need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise KeyError(f"the deck did not print {', '.join(missing)}")
    return [params[name] for name in names]


# GAIN
def gain(folder):
    params = read_params(folder / "gain.params")
    fif, flo, vemf = _need(params, "fif", "flo", "vemf")
    table = read_table(folder / "gain.dat")
    t = column(table, "time")
    vif = column(table, "v(ifp)") - column(table, "v(ifn)")
    pad = column(table, "v(xdut.pad)")
    period = 1.0 / fif
    reference = vemf / 2.0
    second = abs(fourier.phasor(t, vif, fif, period, 2 * period))
    first = abs(fourier.phasor(t, vif, fif, 0.0, period))
    pad_amplitude = abs(_phasor_near(t, pad, flo + fif, period, 2 * period))
    return {
        "gain_db": fourier.gain_db(second, reference),
        "gain_first_db": fourier.gain_db(first, reference),
        "gain_pad_db": fourier.gain_db(second, pad_amplitude),
        "if_mean_drift_mv": 1e3 * fourier.window_drift(t, vif, period, 2 * period),
    }


def _phasor_near(t, y, frequency, t_start, t_stop):
    """Phasor over the longest run of whole periods of frequency that fits the window."""
    count = math.floor((t_stop - t_start) * frequency)
    return fourier.phasor(t, y, frequency, t_start, t_start + count / frequency)


# CORE
CG_TOLERANCE = 0.005        # the vg search's residual, relative


def core(folder):
    """The mixer core alone: transimpedance of the second IF period, differential IF over the RF
    current amplitude (the first period beside it as the settling check), the CG current per side
    over the second period, and the bias that the vg search left."""
    params = read_params(folder / "core.params")
    fif, irf, vg, vbq, cg_static, cg_target = _need(params, "fif", "irf", "vg_v", "vbq_v", "cg_static_ma", "cg_target_ma")
    if not (math.isfinite(irf) and irf > 0):
        raise ValueError(f"the RF current amplitude must be positive, not {irf}")
    if not (cg_target > 0 and abs(cg_static / cg_target - 1) <= CG_TOLERANCE):
        raise ValueError(f"the vg search left the CG pair at {cg_static:.4g} mA a side, not {cg_target:.4g}")
    table = read_table(folder / "core.dat")
    t = column(table, "time")
    vif = column(table, "v(ifp)") - column(table, "v(ifn)")
    period = 1.0 / fif
    second = abs(fourier.phasor(t, vif, fif, period, 2 * period))
    first = abs(fourier.phasor(t, vif, fif, 0.0, period))
    return {
        "transimpedance_dbohm": fourier.gain_db(second, irf),
        "transimpedance_first_dbohm": fourier.gain_db(first, irf),
        "cg_p_ma": 1e3 * fourier.mean(t, column(table, "i(vsp)"), period, 2 * period),
        "cg_n_ma": 1e3 * fourier.mean(t, column(table, "i(vsn)"), period, 2 * period),
        "cg_static_ma": cg_static,
        "cg_target_ma": cg_target,
        "vg_v": vg,
        "vbq_v": vbq,
    }


# RECEIVE
def receive(folder):
    params = read_params(folder / "receive.params")
    fif, vemf = _need(params, "fif", "vemf")
    table = read_table(folder / "receive.dat")
    t = column(table, "time")
    vif = column(table, "v(ifp)") - column(table, "v(ifn)")
    start, stop = 1.0e-6, 1.5e-6
    amplitude = abs(fourier.phasor(t, vif, fif, start, stop))
    earlier = abs(fourier.phasor(t, vif, fif, start - (stop - start), start))
    return {
        "gain_db": fourier.gain_db(amplitude, vemf / 2.0),
        "gain_window_before_db": fourier.gain_db(earlier, vemf / 2.0),
        "if_mean_drift_mv": 1e3 * fourier.window_drift(t, vif, start, stop),
    }


# QUIESCENT
def quiescent(folder):
    params = read_params(folder / "quiescent.params")
    flo, t1, tw = _need(params, "flo", "t1", "tw")
    table = read_table(folder / "quiescent.dat")
    t = column(table, "time")
    amplitude = abs(fourier.phasor(t, column(table, "v(rf_b)"), flo, t1, t1 + tw))
    power_w = amplitude ** 2 / (2 * 50.0)
    if power_w <= 0:
        raise ValueError("no LO at the RF source: the leakage cannot be zero in a real circuit")
    return {"lo_leak_dbm": 10 * math.log10(power_w / 1e-3)}


# WAKEUP
BRANCH_FLOOR_A = 0.1e-6
ENABLED_MIN_A = 1e-3


def _is_supply(name):
    return name.startswith("i(") or name.endswith("#branch")


def wakeup(folder):
    final = read_table(folder / "wakeup_final.dat")
    table = read_table(folder / "wakeup_enable.dat")
    t = column(table, "time")
    names = [name for name in table if _is_supply(name) or name.startswith("@")]
    if not any(_is_supply(name) for name in names):
        raise ValueError("the wake-up run saved no supply current")
    finals = {name: float(column(final, name, "the enabled operating point")[0]) for name in names}
    drawn = sum(abs(finals[name]) for name in names if _is_supply(name))
    if drawn < ENABLED_MIN_A:
        raise ValueError(f"the enabled operating point draws only {drawn:g} A: it fell back to the power-down state")
    branches = {name: table[name] for name in names}
    supplies = {name: branches[name] for name in names if _is_supply(name)}
    name, settle = worst_settle(t, branches, finals, 0.01, BRANCH_FLOOR_A)
    _, supply_settle = worst_settle(t, supplies, finals, 0.01, BRANCH_FLOOR_A)
    print(f"last branch to settle: {name}")
    figures = {"settle_us": 1e6 * settle, "supply_settle_us": 1e6 * supply_settle, "branches": len(names)}
    for extra in ("wakeup_iref.dat", "wakeup_ramp.dat"):
        path = folder / extra
        if path.exists():
            run = read_table(path)
            _, late = worst_settle(column(run, "time"), {n: run[n] for n in names}, finals, 0.01, BRANCH_FLOOR_A)
            figures[extra.split(".")[0].replace("wakeup_", "settle_") + "_us"] = 1e6 * late
    return figures


# STATIC CLOCK (the quadrature variant's wake-up, 2 f_LO static)
STATIC_FROM = 1e-6          # the window opens at the wake-up row's limit after enable
STATIC_PAIRS = (("xdut.loip", "xdut.loin"), ("xdut.loqp", "xdut.loqn"), ("ifip", "ifin"), ("ifqp", "ifqn"))


def voltage(table, node):
    """A node's column: v(NODE) as wrdata names a listed vector, or NODE as 'wrdata all' names it."""
    if f"v({node})" in table and node in table:
        raise ValueError(f"the table holds both v({node}) and {node}")
    return table[node] if node in table else column(table, f"v({node})")


def static_clock_mv(table, t_from=STATIC_FROM):
    """Largest peak-to-peak, in mV, of the divider's differential outputs and of both IFs from
    t_from to the end of a run with the 2 f_LO static: a divider that runs free shows here."""
    t = column(table, "time")
    if t[-1] <= t_from:
        raise ValueError(f"the run ends at {t[-1]:g} s, before {t_from:g} s")
    worst = 0.0
    for plus, minus in STATIC_PAIRS:
        _, difference = fourier.window(t, voltage(table, plus) - voltage(table, minus), t_from, t[-1])
        worst = max(worst, float(np.max(difference) - np.min(difference)))
    return 1e3 * worst


def wakeup_iq(folder):
    """The variant's wake-up: every branch as in mote_quad, and the static-clock figure from the
    enable step, whose run lasts to 3 us."""
    figures = wakeup(folder)
    table = read_table(folder / "wakeup_enable.dat")
    figures["static_clock_mv"] = static_clock_mv(table)
    return figures


IQ_PATHS = {"i": ("v(ifip)", "v(ifin)"), "q": ("v(ifqp)", "v(ifqn)")}


def receive_iq(folder):
    """The variant's receive: each path's gain over one IF period from 1.0 to 1.5 us after enable
    (the period before it beside), and the quadrature of the two in that window."""
    params = read_params(folder / "receive.params")
    fif, vemf = _need(params, "fif", "vemf")
    table = read_table(folder / "receive.dat")
    t = column(table, "time")
    start, stop = 1.0e-6, 1.5e-6
    figures, phasors = {}, {}
    for path, (plus, minus) in IQ_PATHS.items():
        vif = column(table, plus) - column(table, minus)
        phasors[path] = fourier.phasor(t, vif, fif, start, stop)
        earlier = fourier.phasor(t, vif, fif, start - (stop - start), start)
        figures[f"gain_{path}_db"] = fourier.gain_db(abs(phasors[path]), vemf / 2.0)
        figures[f"gain_{path}_window_before_db"] = fourier.gain_db(abs(earlier), vemf / 2.0)
        figures[f"if_{path}_mean_drift_mv"] = 1e3 * fourier.window_drift(t, vif, start, stop)
    error_db, error_deg, irr = quadrature.quadrature(phasors["i"], phasors["q"])
    return figures | {"gain_error_db": error_db, "phase_error_deg": error_deg, "irr_db": irr}


BENCHES = {"gain": gain, "core": core, "receive": receive, "quiescent": quiescent, "wakeup": wakeup}
# a variant's own top: (top, bench) -> its figures, in place of BENCHES[bench]
TOP_BENCHES = {("mote_quad_iq", "wakeup"): wakeup_iq, ("mote_quad_iq", "receive"): receive_iq}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.benchpost {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except (OSError, ValueError, KeyError) as error:
        print(f"{argv[0]} post-processing failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
