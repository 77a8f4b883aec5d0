"""The variant's image record (make iq_record, outside CI): the iq bench's circuit, woken the same
way, run twice with a -60 dBm tone at f_LO + 2 MHz (the channel) and at f_LO - 2 MHz (its image),
two IF periods each, the second projected. Each run's two IFs are combined ideally in
post-processing, Y = P_I - j P_Q (measure.quadrature.combine), and the image rejection is the ratio
of the combined outputs, 20 log(|Y_channel| / |Y_image|), for equal tones. Beside it: the iq
bench's formula from the channel run's own gain ratio and phase error, and their difference,
which must stay within 1 dB.
"""
import math
import os
import sys

from . import benchpost, enabled, fourier, iq, netlist
from .ngspice import BenchError, finish, spice_environment, start
from .quadrature import combine, gain_error_db, phase_error_deg, quadrature

IF_RECORD = 2e6
RUNS = {"channel": IF_RECORD, "image": -IF_RECORD}
AGREEMENT_DB = 1.0


def run_phasors(params, table):
    """The two IFs' phasors over the second of two periods of |fif|, and the tone's offset fif
    (negative for the image) from the run's params."""
    fif, vemf = benchpost._need(params, "fif", "vemf")
    if not (math.isfinite(fif) and fif != 0 and vemf > 0):
        raise ValueError(f"bad record: fif {fif}, vemf {vemf}")
    frequency = abs(fif)
    period = 1.0 / frequency
    t = benchpost.column(table, "time")
    if t[-1] < 2 * period * (1 - 1e-6):
        raise ValueError(f"the run ends at {t[-1]:g} s, before two IF periods of {frequency:g} Hz")
    phasors = {}
    for path, (plus, minus) in iq.PATHS.items():
        vif = benchpost.column(table, plus) - benchpost.column(table, minus)
        phasors[path] = fourier.phasor(t, vif, frequency, period, 2 * period)
    return fif, vemf, phasors


def image_figures(channel, image):
    """Figures from the two runs, each (fif, vemf, {path: phasor}): the channel above the LO, the
    image below it, at the same |fif| and the same tone."""
    (fif_c, vemf_c, p_c), (fif_i, vemf_i, p_i) = channel, image
    if not (fif_c > 0 and fif_i < 0):
        raise ValueError(f"the channel run needs its tone above the LO and the image run below it, not {fif_c:g} and {fif_i:g} Hz")
    if not math.isclose(fif_c, -fif_i, rel_tol=1e-9) or not math.isclose(vemf_c, vemf_i, rel_tol=1e-9):
        raise ValueError(f"the two runs differ in IF ({fif_c:g}, {fif_i:g} Hz) or level ({vemf_c:g}, {vemf_i:g} V)")
    reference = vemf_c / 2.0
    wanted, unwanted = combine(p_c["i"], p_c["q"]), combine(p_i["i"], p_i["q"])
    if abs(unwanted) == 0 or abs(wanted) == 0:
        raise ValueError("a combined output of zero: no measurement")
    error_db, error_deg, formula = quadrature(p_c["i"], p_c["q"])
    measured = 20.0 * math.log10(abs(wanted) / abs(unwanted))
    figures = {
        "irr_measured_db": measured,
        "irr_formula_db": formula,
        "irr_agreement_db": abs(measured - formula),
        "gain_error_db": error_db,
        "phase_error_deg": error_deg,
        # the image run read in its own sense: Q lags I by 90 deg there
        "image_gain_error_db": gain_error_db(abs(p_i["i"]), abs(p_i["q"])),
        "image_phase_error_deg": phase_error_deg(p_i["q"], p_i["i"]),
        "combined_gain_db": fourier.gain_db(abs(wanted), reference),
        "combined_image_gain_db": fourier.gain_db(abs(unwanted), reference),
    }
    for path in iq.PATHS:
        figures[f"gain_{path}_db"] = fourier.gain_db(abs(p_c[path]), reference)
        figures[f"image_gain_{path}_db"] = fourier.gain_db(abs(p_i[path]), reference)
    return figures


def read_run(folder, name):
    return run_phasors(benchpost.read_params(folder / f"{name}.params"), benchpost.read_table(folder / f"{name}.dat"))


def run(merge=False):
    if os.environ.get("SIGNOFF_SEED"):
        raise BenchError("the image record runs at a corner, not on mismatch samples")
    title, circuit, control, folder = iq.parts(merge)
    env = spice_environment(folder)
    lines = iq.wake(circuit, folder, env)
    started = []
    for name, fif in RUNS.items():
        control_run = control.replace(" iq.", f" {name}.")
        text = "\n".join([title, iq.deck_text(circuit, fif, iq.NOMINAL_VAMP, 2.0 / abs(fif)), *lines, control_run])
        started.append(start(text + "\n", name, folder, env))
    for handle in started:
        log = finish(handle, folder)
        enabled.check_direct(log, handle[0])
    return image_figures(read_run(folder, "channel"), read_run(folder, "image"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--merged"]):
        print("usage: python3 -m measure.iq_record [--merged]", file=sys.stderr)
        return 2
    try:
        figures = run(merge="--merged" in argv)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is not a finite number")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (BenchError, netlist.NetlistError, OSError, ValueError, KeyError) as problem:
        print(f"iq_record: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
