"""The datasheet's curve benches: each runs a bench's own method over a sweep and writes its curve
as a small CSV in SIGNOFF_DIR, beside the figures it prints."""
import csv
import re
import sys

import numpy as np

from . import benchpost, enabled, netlist, nf_bench, noise, rawfile, settle
from .ngspice import BenchError, environment, finish, print_figures, spice_environment, start

CHANNELS_MHZ = (2405, 2420, 2440, 2460, 2480)
LO_BELOW_MHZ = 2
ROW_CHANNEL_MHZ = 2440           # the gain bench's own LO, 2438 MHz
NF_IF_MHZ = (0.5, 1, 2, 3, 5)
S11_SWEEP = (1.5e9, 3.5e9, 201)  # 10 MHz steps
BAND_HZ = (2.4e9, 2.4835e9)
SUPPLY_PINS = ("vlna", "vmix", "vlo", "vbias")
FLO_LINE = re.compile(r"^(\.param flo=)\S+", re.M)


# FILES

def write_csv(path, columns):
    """columns: {name: values}, all of one length and finite."""
    names = list(columns)
    values = [np.atleast_1d(np.asarray(columns[name], dtype=float)) for name in names]
    if not names or len({len(column) for column in values}) != 1 or len(values[0]) == 0:
        raise BenchError(f"{path.name}: the columns differ in length or are empty")
    if not all(np.all(np.isfinite(column)) for column in values):
        raise BenchError(f"{path.name}: a value is nan or inf")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*values):
            writer.writerow([f"{value:.9g}" for value in row])
    return path


def run_pairs(jobs, env):
    """Runs (deck text, name, folder) jobs two at a time; returns their logs in order."""
    logs = []
    for first in range(0, len(jobs), 2):
        runs = [(start(text, name, folder, env), folder) for text, name, folder in jobs[first:first + 2]]
        logs += [finish(run, folder) for run, folder in runs]
    return logs


# GAIN OVER THE BAND

def channel_circuit(circuit, channel_mhz):
    lo = (channel_mhz - LO_BELOW_MHZ) * 1e6
    changed, count = FLO_LINE.subn(rf"\g<1>{lo:.9g}", circuit)
    if count != 1:
        raise BenchError(f"the gain deck needs one '.param flo=' line, has {count}")
    return changed


def gain_band():
    title, circuit, control, folder = enabled.bench_parts("gain")
    env = spice_environment(folder)
    nodesets = enabled.enabled_nodesets(circuit, folder, env)
    jobs = []
    for channel in CHANNELS_MHZ:
        sub = folder / f"ch{channel}"
        sub.mkdir(exist_ok=True)
        text = "\n".join([f"{title}, channel {channel} MHz", channel_circuit(circuit, channel), *nodesets, control]) + "\n"
        jobs.append((text, "gain", sub))
    for (_, _, sub), log in zip(jobs, run_pairs(jobs, env)):
        enabled.check_direct(log, sub.name)

    rows = {channel: benchpost.gain(folder / f"ch{channel}") for channel in CHANNELS_MHZ}
    write_csv(folder / "gain_band.csv", {
        "channel_mhz": CHANNELS_MHZ,
        "lo_mhz": [channel - LO_BELOW_MHZ for channel in CHANNELS_MHZ],
        "gain_db": [rows[channel]["gain_db"] for channel in CHANNELS_MHZ],
        "gain_first_db": [rows[channel]["gain_first_db"] for channel in CHANNELS_MHZ],
        "gain_pad_db": [rows[channel]["gain_pad_db"] for channel in CHANNELS_MHZ],
    })
    band = [rows[channel]["gain_db"] for channel in CHANNELS_MHZ]
    figures = dict(rows[ROW_CHANNEL_MHZ])
    figures |= {f"gain_{channel}_db": rows[channel]["gain_db"] for channel in CHANNELS_MHZ}
    figures |= {"gain_band_min_db": min(band), "gain_band_max_db": max(band)}
    print_figures(figures)


# S11 OVER FREQUENCY

def s11_sweep_lines():
    start_hz, stop_hz, points = S11_SWEEP
    return [f"ac lin {points} {start_hz:.9g} {stop_hz:.9g}",
            "let zin_sweep = v(rf_b)/(-i(Vrf))",
            "let gamma_sweep = (zin_sweep-50)/(zin_sweep+50)",
            "let s11_re = real(gamma_sweep)",
            "let s11_im = imag(gamma_sweep)",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata s11_sweep.dat s11_re s11_im"]


def s11_curve(folder):
    table = benchpost.read_table(folder / "s11_sweep.dat")
    frequency = benchpost.column(table, "frequency", "s11_sweep.dat")
    gamma = benchpost.column(table, "s11_re", "s11_sweep.dat") + 1j * benchpost.column(table, "s11_im", "s11_sweep.dat")
    if frequency.size != S11_SWEEP[2] or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"s11_sweep.dat holds {frequency.size} points, not {S11_SWEEP[2]} rising")
    if np.any(abs(gamma) > 1.0):
        raise BenchError("|S11| above 1 in the sweep: the input is not passive there")
    return frequency, gamma


def s11():
    figures = enabled.run("s11", extra_control=s11_sweep_lines())
    if "s11_max_db" not in figures:
        raise BenchError("the s11 deck printed no s11_max_db")
    folder = environment()[2]
    frequency, gamma = s11_curve(folder)
    write_csv(folder / "s11.csv", {"frequency_hz": frequency, "s11_re": gamma.real, "s11_im": gamma.imag})
    in_band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    sweep_max = float(np.max(20 * np.log10(abs(gamma[in_band]))))
    print_figures({"s11_sweep_band_max_db": sweep_max, "s11_sweep_min_db": float(np.min(20 * np.log10(abs(gamma))))})


# NOISE FIGURE OVER IF

def nf_over_if():
    setup = nf_bench.prepare()
    folder, env = setup.folder, setup.env
    gain_text, vemf = nf_bench.gain_deck(setup.common, setup.mixer, folder, setup.nodesets)
    subs = {}
    for if_mhz in NF_IF_MHZ:
        subs[if_mhz] = folder / f"if_{if_mhz * 1000:g}k"
        subs[if_mhz].mkdir(exist_ok=True)

    jobs = [(gain_text, "nf_gain", folder)]
    jobs += [(nf_bench.rf_noise_deck(setup.common, subs[if_mhz], setup.nodesets, if_mhz * 1e6), "nf_rf", subs[if_mhz])
             for if_mhz in NF_IF_MHZ]
    enabled.check_direct(run_pairs(jobs, env)[0], "nf_gain")
    gain = nf_bench.gain_figures(folder, vemf, setup.mixer)

    jobs = [(nf_bench.if_noise_deck(setup.common, setup.mixer, gain["levels"], subs[if_mhz], setup.nodesets, if_mhz * 1e6),
             "nf_if", subs[if_mhz]) for if_mhz in NF_IF_MHZ]
    logs = run_pairs(jobs, env)
    rows = {if_mhz: nf_bench.estimate(setup, gain, subs[if_mhz], log, if_mhz * 1e6) for if_mhz, log in zip(NF_IF_MHZ, logs)}

    write_csv(folder / "nf_if.csv", {
        "if_mhz": NF_IF_MHZ,
        "nf_dsb_db": [rows[if_mhz]["nf_dsb_db"] for if_mhz in NF_IF_MHZ],
        "nf_rf_db": [rows[if_mhz]["nf_rf_db"] for if_mhz in NF_IF_MHZ],
        "nf_if_term": [rows[if_mhz]["nf_if_term"] for if_mhz in NF_IF_MHZ],
    })
    figures = dict(rows[nf_bench.F_NOISE_IF / 1e6])
    figures |= {f"nf_{if_mhz * 1000:g}k_db": rows[if_mhz]["nf_dsb_db"] for if_mhz in NF_IF_MHZ}
    print_figures(figures)


# WAKE-UP TRANSIENT

def supply_column(table, pin):
    """A supply pin's current, drawn from the supply taken as positive."""
    names = [name for name in table if name in (f"i(v.xsup.{pin})", f"v.xsup.{pin}#branch")]
    if len(names) != 1:
        raise BenchError(f"the wake-up run holds {len(names)} columns of supply pin {pin}")
    return -table[names[0]]


def wakeup_curve(folder, settle_us):
    final = benchpost.read_table(folder / "wakeup_final.dat")
    table = benchpost.read_table(folder / "wakeup_enable.dat")
    t = benchpost.column(table, "time", "wakeup_enable.dat")
    currents, finals, settles = {}, {}, {}
    for pin in SUPPLY_PINS:
        currents[pin] = supply_column(table, pin)
        finals[pin] = float(supply_column(final, pin)[0])
        settles[pin] = settle.settle_time(t, currents[pin], finals[pin], 0.01, benchpost.BRANCH_FLOOR_A)
    write_csv(folder / "wakeup.csv", {"time_us": t * 1e6, **{f"{pin[1:]}_ma": currents[pin] * 1e3 for pin in SUPPLY_PINS}})
    names = [f"vdd_{pin[1:]}" for pin in SUPPLY_PINS] + ["every_branch"]
    with open(folder / "wakeup_settle.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "final_ma", "settle_us"])
        for name, pin in zip(names, SUPPLY_PINS):
            writer.writerow([name, f"{finals[pin] * 1e3:.9g}", f"{settles[pin] * 1e6:.9g}"])
        writer.writerow([names[-1], f"{sum(finals.values()) * 1e3:.9g}", f"{settle_us:.9g}"])
    return settles


def wakeup():
    figures = enabled.run("wakeup", ramp=True)
    folder = environment()[2]
    if "settle_us" not in figures:
        raise BenchError("the wake-up bench printed no settle_us")
    settles = wakeup_curve(folder, float(figures["settle_us"]))
    print_figures({f"settle_{pin[1:]}_us": value * 1e6 for pin, value in settles.items()})


BENCHES = {"gain": gain_band, "s11": s11, "nf": nf_over_if, "wakeup": wakeup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.datasheet {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (BenchError, netlist.NetlistError, noise.NoiseFormatError, rawfile.RawFormatError, OSError, ValueError, KeyError) as problem:
        print(f"datasheet {argv[0]}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
