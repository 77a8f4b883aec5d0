"""The datasheet's curves and its S1P file, from the CSV files that the curve benches of
benches/datasheet.toml write in their run folders."""
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from .datasheet_table import SOURCE_EXTRACTED, SOURCE_SCHEMATIC, ReportError, load_report, source_of  # noqa: E402

CORNER = "tt"
BAND_GHZ = (2.4, 2.4835)
GAIN_LIMITS_DB = (20.0, 26.0)
S11_LIMIT_DB = -10.0
WAKEUP_LIMIT_US = 1.0
WAKEUP_HEADROOM = 1.3
PINS = (("lna_ma", "vdd_lna"), ("mix_ma", "vdd_mix"), ("lo_ma", "vdd_lo"), ("bias_ma", "vdd_bias"))
SIZE_IN = (6.4, 4.0)
DPI = 100
GENERATOR = "measure/datasheet_plots.py"
CAPTIONS = {SOURCE_EXTRACTED: "pad_rf, lna, xfmr and bias schematics with the extracted mixer core",
            SOURCE_SCHEMATIC: "schematic, no extracted layout"}


class CurveError(ValueError):
    pass


# INPUTS

def read_curve(path, columns):
    """{column: array} of the named columns of a curve CSV; every row must be complete and numeric."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"cannot read the curve {path}: {error.strerror}") from None
    lines = [fields for fields in csv.reader(text.splitlines()) if fields]
    if len(lines) < 2:
        raise CurveError(f"{path} holds no data rows")
    header = [name.strip() for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise CurveError(f"{path} has no column {', '.join(missing)}; it has {', '.join(header)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CurveError(f"{path} line {number}: {len(fields)} fields under {len(header)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path} line {number}: not a number in {','.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path} line {number}: nan or inf")
        rows.append(values)
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def read_settle(path):
    """{name: (final mA, settle us)} from wakeup_settle.csv."""
    path = Path(path)
    try:
        lines = [fields for fields in csv.reader(path.read_text().splitlines()) if fields]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != ["name", "final_ma", "settle_us"]:
        raise CurveError(f"{path} does not start with name,final_ma,settle_us")
    marks = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            name, final, settle = fields
            marks[name] = (float(final), float(settle))
        except ValueError:
            raise CurveError(f"{path} line {number}: not 'name,number,number': {','.join(fields)}") from None
        if not all(math.isfinite(value) for value in marks[name]):
            raise CurveError(f"{path} line {number}: nan or inf")
    needed = [name for _, name in PINS] + ["every_branch"]
    missing = [name for name in needed if name not in marks]
    if missing:
        raise CurveError(f"{path} lacks {', '.join(missing)}")
    return marks


def bench_folder(run, bench):
    return Path(run) / "spec" / bench / CORNER


# FIGURES

def new_figure(title, caption):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.grid(True, color="0.85", linewidth=0.6)
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.subplots_adjust(left=0.13, right=0.97, top=0.91, bottom=0.2)
    return figure, axes


def gain_figure(curve, caption):
    figure, axes = new_figure("Conversion gain over the band, 10 MHz test IF", caption)
    axes.axhspan(*GAIN_LIMITS_DB, color="0.93", label="specification, 20 to 26 dB")
    axes.plot(curve["channel_mhz"], curve["gain_db"], "o-", color="tab:blue",
              label="gain_db: IF over the available source amplitude")
    axes.plot(curve["channel_mhz"], curve["gain_pad_db"], "s--", color="tab:orange",
              label="gain_pad_db: IF over the on-chip pad node")
    axes.set_xlabel("channel (MHz), LO 2 MHz below")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(min(8.0, float(np.min(curve["gain_pad_db"])) - 2), 28.0)
    axes.legend(fontsize=7, loc="center right")
    return figure


def s11_db(curve):
    return 20 * np.log10(np.abs(curve["s11_re"] + 1j * curve["s11_im"]))


def s11_figure(curve, caption):
    figure, axes = new_figure("Input reflection S11, 50 ohm at the board side of Lg", caption)
    axes.axvspan(*BAND_GHZ, color="tab:green", alpha=0.2, label="band, 2.400 to 2.4835 GHz")
    axes.axhline(S11_LIMIT_DB, color="0.4", linestyle=":", label="specification, -10 dB")
    axes.plot(curve["frequency_hz"] / 1e9, s11_db(curve), "-", color="tab:blue", label="S11")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=7, loc="lower left")
    return figure


def nf_figure(curve, caption):
    figure, axes = new_figure("DSB noise figure estimate over IF", caption)
    axes.text(0.02, 0.04, "estimate from .noise with the quad frozen, not a periodic noise analysis",
              transform=axes.transAxes, fontsize=7, color="0.3")
    axes.plot(curve["if_mhz"], curve["nf_dsb_db"], "o-", color="tab:blue", label="DSB NF estimate")
    axes.plot(curve["if_mhz"], curve["nf_rf_db"], "s--", color="tab:orange", label="RF path alone (source to CG pair)")
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_ylim(0.0, max(4.0, float(np.max(curve["nf_dsb_db"])) + 1))
    axes.legend(fontsize=7, loc="upper right")
    return figure


def wakeup_figure(curve, marks, caption):
    figure, axes = new_figure("Supply currents after the enable step, LO static", caption)
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red")
    for (column, pin), colour in zip(PINS, colours):
        final, settle = marks[pin]
        axes.plot(curve["time_us"], curve[column], "-", color=colour, linewidth=1.2,
                  label=f"{pin}, {final:.2f} mA, 1 % at {settle:.3f} us")
        axes.plot([settle], [np.interp(settle, curve["time_us"], curve[column])], "o", color=colour, markersize=4)
    every = marks["every_branch"][1]
    axes.axvline(every, color="0.2", linestyle="--", linewidth=1, label=f"every branch within 1 %: {every:.3f} us")
    axes.axvline(WAKEUP_LIMIT_US, color="0.6", linestyle=":", linewidth=1, label="specification, 1 us")
    axes.set_xlim(0.0, float(np.max(curve["time_us"])))

    # the edge's charging spike would flatten the settling, so the axis stops above the final currents
    top = WAKEUP_HEADROOM * max(marks[pin][0] for _, pin in PINS)
    axes.set_ylim(min(0.0, float(min(np.min(curve[column]) for column, _ in PINS))) - 0.1, top)
    clipped = []
    for column, pin in PINS:
        peak = int(np.argmax(curve[column]))
        if curve[column][peak] > top:
            clipped.append(f"{pin} peaks at {curve[column][peak]:.1f} mA at {curve['time_us'][peak] * 1e3:.1f} ns")
    if clipped:
        axes.text(0.98, 0.04, "off scale: " + ", ".join(clipped), transform=axes.transAxes, fontsize=7,
                  color="0.3", ha="right")
    axes.set_xlabel("time after the enable step (us)")
    axes.set_ylabel("supply current (mA)")
    axes.legend(fontsize=7, loc="center right")
    return figure


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def read_twotone(path):
    """{source: {column: array}} of the model bench's twotone.csv, both sources present, rising levels."""
    path = Path(path)
    try:
        lines = [fields for fields in csv.reader(path.read_text().splitlines()) if fields]
    except OSError as error:
        raise CurveError(f"cannot read the curve {path}: {error.strerror}") from None
    header = ["source", "pin_dbm", "fundamental_dbv", "im3_dbv"]
    if not lines or lines[0] != header:
        raise CurveError(f"{path} does not start with {','.join(header)}")
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4:
            raise CurveError(f"{path} line {number}: {len(fields)} fields, not 4")
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise CurveError(f"{path} line {number}: not a number in {','.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path} line {number}: nan or inf")
        found.setdefault(fields[0], []).append(values)
    missing = [source for source in ("model", "transistors") if source not in found]
    if missing:
        raise CurveError(f"{path} holds no {' or '.join(missing)} rows")
    curves = {}
    for source, rows in found.items():
        data = np.array(sorted(rows))
        curves[source] = {name: data[:, column] for column, name in enumerate(header[1:])}
    return curves


def intercept_dbm(curve, index):
    """Input intercept from one level of a two-tone curve: Pin + (fundamental - IM3)/2."""
    return float(curve["pin_dbm"][index] + (curve["fundamental_dbv"][index] - curve["im3_dbv"][index]) / 2)


def linearity_figure(curves, level_dbm, caption):
    """Two-tone output and IM3 at the 2 MHz IF against the available power a tone, with the model's
    1:1 and 3:1 lines drawn from its point at level_dbm up to its intercept. The model's curve may
    not run past the highest level at which the transistors were compared."""
    model, chain = curves["model"], curves["transistors"]
    if model["pin_dbm"].max() > chain["pin_dbm"].max() + 1e-6:
        raise CurveError(f"the model's curve runs to {model['pin_dbm'].max():g} dBm, past the transistors' highest level "
                         f"{chain['pin_dbm'].max():g} dBm, where it was never compared")
    figure, axes = new_figure("Two-tone IF output and IM3 at 2 MHz IF", caption)
    at = int(np.argmin(abs(model["pin_dbm"] - level_dbm)))
    if abs(model["pin_dbm"][at] - level_dbm) > 1e-6:
        raise CurveError(f"the model's curve has no point at {level_dbm:g} dBm")
    iip3 = intercept_dbm(model, at)
    line = np.array([model["pin_dbm"][0], iip3])
    axes.plot(line, model["fundamental_dbv"][at] + (line - level_dbm), ":", color="tab:blue", linewidth=0.8)
    axes.plot(line, model["im3_dbv"][at] + 3 * (line - level_dbm), ":", color="tab:red", linewidth=0.8)
    axes.plot(model["pin_dbm"], model["fundamental_dbv"], "-", color="tab:blue", label="model, fundamental")
    axes.plot(model["pin_dbm"], model["im3_dbv"], "-", color="tab:red", label="model, IM3 at 2 MHz")
    axes.plot(chain["pin_dbm"], chain["fundamental_dbv"], "o", color="tab:blue", label="whole chain on transistors, fundamental")
    axes.plot(chain["pin_dbm"], chain["im3_dbv"], "s", color="tab:red", label="whole chain on transistors, IM3 at 2 MHz")
    chain_at = int(np.argmax(chain["pin_dbm"]))
    axes.text(0.02, 0.96, f"IIP3 {iip3:.1f} dBm (model, from {level_dbm:g} dBm); "
              f"{intercept_dbm(chain, chain_at):.1f} dBm (whole chain, from {chain['pin_dbm'][chain_at]:g} dBm)",
              transform=axes.transAxes, fontsize=7, va="top")
    axes.set_xlabel("available power a tone (dBm), tones at 2.444 and 2.448 GHz, LO 2.438 GHz")
    axes.set_ylabel("differential IF amplitude (dBV)")
    axes.legend(fontsize=7, loc="lower right")
    return figure


def make_linearity(run, images, run_label, level_dbm=-45.0):
    run = Path(run)
    source = source_of(load_report(run))
    caption = f"model with parameters from block runs, and {CAPTIONS[source]}; tt (1.2 V, 27 C); {run_label}"
    curves = read_twotone(bench_folder(run, "model") / "twotone.csv")
    images = Path(images)
    images.mkdir(parents=True, exist_ok=True)
    return [save(linearity_figure(curves, level_dbm, caption), images / "twotone.png")]


# S1P

def s1p_network(curve, comment_lines):
    frequency = skrf.Frequency.from_f(curve["frequency_hz"], unit="hz")
    gamma = (curve["s11_re"] + 1j * curve["s11_im"]).reshape(-1, 1, 1)
    if np.any(np.abs(gamma) > 1.0):
        raise CurveError("|S11| above 1: not the reflection of a passive input")
    network = skrf.Network(frequency=frequency, s=gamma, z0=50.0, name="mote_quad_tt")
    network.comments = "\n".join(comment_lines)
    return network


def write_s1p(curve, path, run_label, source):
    lines = [f"Generated by {GENERATOR} with scikit-rf (Network.write_touchstone) from the s11 curve bench; do not edit",
             f"Run: {run_label}, corner tt (1.2 V, 27 C), enabled, LO static",
             f"Source: {source}",
             "Port: 50 ohm at the board side of the 9.5 nH gate inductor Lg (Q 30 at 2.44 GHz), which is included"]
    network = s1p_network(curve, lines)
    path = Path(path)
    network.write_touchstone(filename=path.stem, dir=path.parent, form="ri")
    return path


# MAIN

def make_all(run, images, s1p, run_label):
    run = Path(run)
    source = source_of(load_report(run))
    caption = f"{CAPTIONS[source]}; tt (1.2 V, 27 C); {run_label}"
    gain = read_curve(bench_folder(run, "gain") / "gain_band.csv", ("channel_mhz", "gain_db", "gain_pad_db"))
    s11 = read_curve(bench_folder(run, "s11") / "s11.csv", ("frequency_hz", "s11_re", "s11_im"))
    nf = read_curve(bench_folder(run, "nf") / "nf_if.csv", ("if_mhz", "nf_dsb_db", "nf_rf_db"))
    wakeup = read_curve(bench_folder(run, "wakeup") / "wakeup.csv", ("time_us", *(column for column, _ in PINS)))
    marks = read_settle(bench_folder(run, "wakeup") / "wakeup_settle.csv")

    images = Path(images)
    images.mkdir(parents=True, exist_ok=True)
    written = [save(gain_figure(gain, caption), images / "gain_band.png"),
               save(s11_figure(s11, caption), images / "s11.png"),
               save(nf_figure(nf, caption + "; estimate"), images / "nf_if.png"),
               save(wakeup_figure(wakeup, marks, caption), images / "wakeup.png")]
    written.append(write_s1p(s11, s1p, run_label, source))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet_plots",
                                     description="the datasheet's curves and S1P file from a run of benches/datasheet.toml")
    parser.add_argument("run", help="the run's folder, for example build/signoff/datasheet")
    parser.add_argument("--label", required=True, help="the run, named by its command and date")
    parser.add_argument("--images", default="docs/img")
    parser.add_argument("--s1p", default="docs/mote_quad_tt.s1p")
    parser.add_argument("--linearity", action="store_true", help="only the two-tone curve, from a run of benches/model_record.toml")
    args = parser.parse_args(argv)
    try:
        made = make_linearity(args.run, args.images, args.label) if args.linearity else make_all(args.run, args.images, args.s1p, args.label)
        for path in made:
            print(f"wrote {path}")
    except (CurveError, ReportError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
