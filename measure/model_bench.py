"""The model bench: block two-tone runs and whole-chain gain runs on transistors at the corner,
their cascade and fits into the parameters of model/mote_quad.va, the model's own runs, and its
gain against the transistors at small signal, at -30 to -20 dBm and at reduced LO drive.

Both block runs are cut at one variable, the cascode drain current, through a 0 V source at the
cascode's drain (design review R4), so the tank's circulating current is counted once:
  1. front end: pad and LNA, loaded by the transformer and the mixer core with the LO static;
     two tones from the 50 ohm source; output the cut current.
  2. mixer: the transformer and the mixer core with the LO running, driven at the cut node by two
     tone currents in parallel with the quiet LNA, whose output network stays in place; output the
     differential IF.
The tones sit at 2.444 and 2.448 GHz with the LO at 2.438 GHz: IF tones of 6 and 10 MHz put the
lower third-order product at the 2 MHz IF, inside the channel, where no second-order product of
the two tones falls (those lie at 4, 12, 16 and 20 MHz), and every tone, product and LO harmonic
repeats in 0.5 us, the record's length. With the LO static the front end's tones and products are
all multiples of 4 MHz, so its record is 0.25 us. The IF is read through a measurement probe, an
ideal high-impedance second-order 100 MHz low-pass that loads nothing, so that the LO-rate ripple on
the IF nodes does not leak into the projections; its known response is divided out. At most
-45 dBm a tone (R7), and the IM3 slope is printed from a second level 5 dB lower. The phase of each
block's IM3 against its tones, cascaded, gives the phase of the model's third order (0 where it
expands the gain as a memoryless cubic would, 180 where it compresses).

The whole chain's gain runs take the gain bench's method (one tone at f_LO + 10 MHz from the
operating point, two IF periods, the second projected) at -30, -25 and -20 dBm, and at -60 dBm with
the LO at 0.1 V p-p a side; the small-signal reference at -60 dBm is the nf estimate's own gain
transient. The model's large-signal limit vlim is fitted to the three levels, its lo_width to the
reduced LO. The two-tone at -25 dBm a tone on the whole chain is the check that no fit saw.

Outside CI (make model_record), --chain adds the whole chain's two-tone at -50 to -30 dBm a tone
and the model over a sweep of levels; --step-check runs each block's higher level again at half the
time step and prints the change that makes to the IM3 and to the cascade's intercept.
"""
import concurrent.futures
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from . import benchpost, enabled, fourier, largesignal, netlist, twotone
from .ngspice import BenchError, board_parts, environment, finish, print_figures, spice_environment, start, top_subckt

F_LO = 2.438e9
TONES = (2.444e9, 2.448e9)
IF_TONES = (TONES[0] - F_LO, TONES[1] - F_LO)
IM3_RF = twotone.products(*TONES)
IM3_IF = (IM3_RF[0] - F_LO, IM3_RF[1] - F_LO)
# The tones start at t = 0; their onset leaves a transient that decays in about 17 ns and, left in
# the record, spreads a floor 73 dB below the IF tones over the whole spectrum (seen at tt with the
# record at 20 ns: 4 uV at 8 and 24 MHz, where no product lies; from 100 ns on, below 0.04 uV).
SETTLE = 100e-9
RECORD = 0.5e-6                # one whole period of every tone, product and LO harmonic
FRONT_RECORD = 0.25e-6         # LO static: every tone and product is a multiple of 4 MHz
P_HIGH_DBM = -45.0
P_LOW_DBM = -50.0
# Each block at the cheapest setting that agreed with its runs at half the step (tt, -50 dBm a
# tone, lower and upper IM3): front end 1.03 and 1.00 nA at 5 ps and reltol 1e-4 against 1.04 and
# 1.04 at 2.5 ps (1e-4) and 1.04 and 1.03 at 2.5 ps (1e-5), while 5 ps at 1e-5 read 1.31 and 1.29;
# mixer 1.05 and 1.01 uV at 5 ps and 1e-5 against 1.04 and 1.01 at 2.5 ps (1e-4), while 5 ps at
# 1e-4 read 1.30 and 1.14.
STEP = 5e-12
RELTOL = {"front": 1e-4, "mixer": 1e-5, "chain": 1e-5, "large": 1e-4}
F_TEST_IF = 10e6               # the gain bench's test IF
P_GAIN_DBM = -60.0
GAIN_STOP = 2 / F_TEST_IF      # two IF periods, the second projected
LEVELS_DBM = (-30.0, -25.0, -20.0)   # the whole chain's gain runs that vlim is fitted to
ROW_DBM = -20.0                # the row model_gain_large
HOLDOUT_DBM = -25.0            # the whole chain's two-tone that no fit saw
# Its tones at IF 15 and 20 MHz put the lower product on the 10 MHz test IF, at the gain runs' own
# RF frequency, clear of every second-order product (5, 30, 35 and 40 MHz), and repeat in 0.2 us,
# two fifths of the block runs' record. The LO's 487.6 periods in it are not whole: its ripple,
# 55 dB down through the probe, leaks about 0.1 uV into each bin, against some mV of product.
HOLDOUT_TONES = (F_LO + 15e6, F_LO + 20e6)
HOLDOUT_RECORD = 2 / F_TEST_IF
LO_NOMINAL = 0.2               # lo_src vamp, V a side: 0.4 V p-p (benches/board.sp)
LO_REDUCED = 0.05              # 0.1 V p-p a side
LO_EDGE = 40e-12               # lo_src edges
# the model's switching function changes sign within a few ps of the LO's 40 ps edges
MODEL_STEP = 2e-12
MODEL_OPTIONS = "reltol=1e-6 vntol=1e-9"
F_NOISE_IF = 1e6
PROBE_CORNER = 100e6
JOBS = 4                       # ngspice runs at once; MODEL_BENCH_JOBS sets another count
SWEEP_DBM = (-60, -55, -50, -45, -40, -35, -30, -25)   # the model's curve for the datasheet (--chain)
CHAIN_TWO_TONE_DBM = (-50.0, -45.0, -40.0, -35.0, -30.0, -25.0)  # the whole chain's two-tone (--chain)
IF_LOAD = (20e3, 2e-12)        # the bench's IF load per side (benches/board.sp if_load)
SOURCE_OHM = 50.0
CELLS = ("pad_rf", "lna", "xfmr", "mixer_core", "bias")


def level_tag(level):
    """-25.0 -> 'm25', the suffix of a level's runs and figures."""
    if level != round(level):
        raise ValueError(f"levels are whole dBm, not {level}")
    return f"{'m' if level < 0 else 'p'}{abs(round(level))}"


def jobs():
    """ngspice runs at once: MODEL_BENCH_JOBS if set, else JOBS."""
    text = os.environ.get("MODEL_BENCH_JOBS", "")
    if not text:
        return JOBS
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"MODEL_BENCH_JOBS must be a whole number of at least 1, not {text!r}")
    return int(text)


# DECKS

def chain_lines(header, cells, board, top_text, rf_lines, lo):
    """The whole chain on the bench: supplies, board, sources, IF load. rfin is reached through a
    0 V source so that the current into the chip can be read."""
    return [f'.include "{header}"', f'.include "{cells}"', f'.include "{board}"', top_text, "",
            "Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies",
            "* SOURCES AND LOADS", *rf_lines,
            "Rs rf_s rf_b 50",
            "Xlg rf_b rf_pin board_lg",
            "Vpin rf_pin rfin 0",
            lo,
            "Xiref iref 0 iref_src",
            "Ven en 0 {vdd}",
            "Xload ifp ifn 0 if_load",
            "xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad"]


def tone_lines(emf, tones=TONES):
    """Two equal tones in series from the 50 ohm source, or a quiet source when emf is 0."""
    if emf == 0:
        return ["Vrf rf_s 0 dc 0"]
    return [f"Vrf rf_s rf_t dc 0 sin(0 {emf:.9g} {tones[0]:.9g})",
            f"Vrf2 rf_t 0 dc 0 sin(0 {emf:.9g} {tones[1]:.9g})"]


def test_tone_lines(emf):
    """The gain bench's source: one tone at the 10 MHz test IF above the LO."""
    return [f"Vrf rf_s 0 dc 0 sin(0 {emf:.9g} {F_LO + F_TEST_IF:.9g})"]


def lo_line(vamp=LO_NOMINAL):
    return f"Xlo lop lon 0 lo_src flo={F_LO:.9g}" + ("" if vamp == LO_NOMINAL else f" vamp={vamp:.9g}")


def injection_lines():
    """The mixer run's drive: two tone currents into the cut node, amplitude {icut}."""
    return [f"Icut1 {netlist.CUT_NODE} vss dc 0 sin(0 {{icut}} {TONES[0]:.9g})",
            f"Icut2 {netlist.CUT_NODE} vss dc 0 sin(0 {{icut}} {TONES[1]:.9g})"]


CUT_CURRENT = "i(v.xdut.xlna.vcut)"
IF_PROBE = "v(if_probe)"


def if_probe_lines():
    """The measurement probe on the IF: v(ifp, ifn) through two buffered 1 kohm RC sections with
    their pole at PROBE_CORNER, read as v(if_probe). Its input draws no current."""
    c = 1 / (2 * math.pi * 1e3 * PROBE_CORNER)
    return ["* IF MEASUREMENT PROBE, loads nothing", "Eprobe1 probe_a 0 ifp ifn 1", "Rprobe1 probe_a probe_b 1k",
            f"Cprobe1 probe_b 0 {c:.6g}", "Eprobe2 probe_c 0 probe_b 0 1", "Rprobe2 probe_c if_probe 1k", f"Cprobe2 if_probe 0 {c:.6g}"]


def probe_response(frequency):
    """The IF probe's complex response at frequency."""
    return 1 / complex(1, frequency / PROBE_CORNER) ** 2


def probe_gain(frequency):
    """|H| of the IF probe at frequency."""
    return abs(probe_response(frequency))


def transient_deck(title, lines, nodesets, saves, data, step, reltol, stop, params=()):
    return "\n".join([title, *params, *lines, *nodesets, f".save {' '.join(saves)}", ".control",
                      f"option reltol={reltol:g}", f"tran {step:g} {stop:.9g} 0 {step:g}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {' '.join(saves)}",
                      ".endc", ".end"]) + "\n"


def ports_deck(lines, nodesets, data):
    """Small-signal run, LO static: the RF port and the cut current at the lower tone (source EMF
    1 V, so the available amplitude is 0.5 V), then the IF port with 1 A between ifp and ifn at
    the lower IF tone."""
    return "\n".join(["model bench: RF and IF ports, LO static", *lines, "Iif ifn ifp dc 0 ac 0", *nodesets, ".control",
                      f"ac lin 1 {TONES[0]:.9g} {TONES[0]:.9g}",
                      "let zin_re = real(v(rfin)/i(vpin))", "let zin_im = imag(v(rfin)/i(vpin))",
                      "let pin_ratio = abs(v(rfin))/0.5", f"let cut_gain = abs({CUT_CURRENT})/0.5",
                      f"echo zin_re = $&zin_re > {data}", f"echo zin_im = $&zin_im >> {data}",
                      f"echo pin_ratio = $&pin_ratio >> {data}", f"echo cut_gain = $&cut_gain >> {data}",
                      "alter vrf acmag=0", "alter iif acmag=1",
                      f"ac lin 1 {IF_TONES[0]:.9g} {IF_TONES[0]:.9g}",
                      "let zif_re = real(v(ifp)-v(ifn))", "let zif_im = imag(v(ifp)-v(ifn))",
                      f"echo zif_re = $&zif_re >> {data}", f"echo zif_im = $&zif_im >> {data}",
                      ".endc", ".end"]) + "\n"


def model_lines(board, params, rf_lines, lo):
    model = " ".join(f"{key}={value:.9g}" if isinstance(value, float) else f"{key}={value}" for key, value in params.items())
    return [f'.include "{board}"', *rf_lines, "Rs rf_s rf_b 50", "Xlg rf_b rfin board_lg", lo,
            "Xload ifp ifn 0 if_load", "N1 rfin lop lon ifp ifn 0 mq", f".model mq mote_quad {model}",
            *if_probe_lines(), f".options {MODEL_OPTIONS}"]


def model_tran_deck(title, board, osdi, params, rf_lines, stop, data, vamp=LO_NOMINAL):
    return "\n".join([title, *model_lines(board, params, rf_lines, lo_line(vamp)),
                      ".control", f"pre_osdi {osdi}", f"tran {MODEL_STEP:g} {stop:.9g} 0 {MODEL_STEP:g}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {IF_PROBE} v(ifp) v(ifn)", ".endc", ".end"]) + "\n"


def model_noise_deck(board, osdi, params, data):
    return "\n".join(["model bench: the model's IF noise, LO static", *model_lines(board, params, ["Vrf rf_s 0 dc 0 ac 1"], "Xlo lop lon 0 lo_static"),
                      ".control", f"pre_osdi {osdi}", f"noise v(ifp,ifn) vrf lin 1 {F_NOISE_IF:g} {F_NOISE_IF:g} 1",
                      "setplot noise1", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} onoise_spectrum", ".endc", ".end"]) + "\n"


# FIGURES

def read_record(path, columns, stop):
    table = benchpost.read_table(path)
    t = benchpost.column(table, "time", path)
    if t[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{Path(path).name} stops at {t[-1]:g} s, before the end of its record")
    return t, [benchpost.column(table, name, path) for name in columns]


def front_end_figures(path, emf):
    """The cut current's two-tone figures and IM3 phases; the input is the available amplitude, emf/2."""
    stop = SETTLE + FRONT_RECORD
    t, (current,) = read_record(path, [CUT_CURRENT], stop)
    found = twotone.two_tone(t, current, TONES, IM3_RF, SETTLE, stop)
    found["phases"] = twotone.im3_phases_deg(t, current, TONES, IM3_RF, SETTLE, stop)
    return found | {"input": emf / 2}


def if_figures(path, extra=(), tones=TONES, record=RECORD):
    """Two-tone figures and IM3 phases of the probed IF, and the IF common mode: its mean over the
    record and how far the mean of the record's second half moved from the first's (the settling check)."""
    stop = SETTLE + record
    if_tones = (tones[0] - F_LO, tones[1] - F_LO)
    products = tuple(f - F_LO for f in twotone.products(*tones))
    t, columns = read_record(path, [IF_PROBE, "v(ifp)", "v(ifn)", *extra], stop)
    found = twotone.two_tone(t, columns[0], if_tones, products, SETTLE, stop, probe_gain)
    found["phases"] = twotone.im3_phases_deg(t, columns[0], if_tones, products, SETTLE, stop, probe_response)
    common = (columns[1] + columns[2]) / 2
    found["vcm"] = fourier.mean(t, common, SETTLE, stop)
    found["drift"] = fourier.window_drift(t, common, SETTLE + record / 2, stop)
    return found, t, columns[3:]


def holdout_figures(path):
    """The two-tone figures of a run with the held-out check's tones."""
    return if_figures(path, tones=HOLDOUT_TONES, record=HOLDOUT_RECORD)[0]


def mixer_figures(path):
    """The IF's two-tone figures against the cut current that the drive produced."""
    found, t, (current,) = if_figures(path, [CUT_CURRENT])
    drive = twotone.tone_amplitudes(t, current, TONES, SETTLE, SETTLE + RECORD)
    found["input"] = (drive[TONES[0]] + drive[TONES[1]]) / 2
    return found


def gain_figures(path, emf):
    """The gain bench's figures of a test-IF run: the second IF period's gain in dB over the
    available amplitude, and the first's as the settling check."""
    t, (ifp, ifn) = read_record(path, ["v(ifp)", "v(ifn)"], GAIN_STOP)
    period = 1 / F_TEST_IF
    return {"gain_db": fourier.if_gain_db(t, ifp, ifn, F_TEST_IF, period, 2 * period, emf),
            "first_db": fourier.if_gain_db(t, ifp, ifn, F_TEST_IF, 0.0, period, emf)}


def block_summary(high, low, halved=None):
    """A block's transfer, intercept (from the product at the 2 MHz IF), IM3 slope, the phase of
    the lower product against its tones at the higher level, and, given a run at half the step, the
    change of the IM3 ratio in dB."""
    slope = twotone.im3_slope(low["input"], low["im3_low"], high["input"], high["im3_low"])
    slope_high = twotone.im3_slope(low["input"], low["im3_high"], high["input"], high["im3_high"])
    summary = {"transfer": high["fundamental"] / high["input"],
               "intercept": twotone.intercept(high["input"], high["fundamental"], high["im3_low"]),
               "intercept_upper": twotone.intercept(high["input"], high["fundamental"], high["im3_high"]),
               "slope": slope, "slope_upper": slope_high,
               "phase": high["phases"][0]}
    if halved is not None:
        summary["intercept_halved"] = twotone.intercept(halved["input"], halved["fundamental"], halved["im3_low"])
        summary["step_db"] = twotone.change_db(high["ratio_low"], halved["ratio_low"])
    return summary


def read_values(path):
    try:
        return benchpost.read_params(path)
    except (FileNotFoundError, ValueError) as problem:
        raise BenchError(str(problem)) from None


def model_parameters(ports, front, mixer, nf_db, vcm, lo_width=0.05):
    """The cascade of the block runs, mapped onto the model's small-signal parameters at its RF pin.
    gain_db is the gain with an ideal square LO: the switching loss of tanh(v / lo_width) at the
    nominal LO is added back, so the model's gain at that LO equals the cascade's."""
    z_in = complex(ports["zin_re"], ports["zin_im"])
    rin, cin = twotone.series_rc(z_in, TONES[0])
    z_load = twotone.load_impedance(IF_TONES[0], *IF_LOAD)
    rout = twotone.output_resistance(complex(ports["zif_re"], ports["zif_im"]), 2 * z_load)
    gain_loaded = front["transfer"] * mixer["transfer"]          # IF over the available amplitude
    gain_open = twotone.open_gain(gain_loaded, rout, z_load)
    rho = ports["pin_ratio"]                                      # |v(rfin)| over the available amplitude
    a_cascade = twotone.cascade_intercept(front["intercept"], front["transfer"], mixer["intercept"])
    factor = 10 ** (nf_db / 10)
    switching = largesignal.switching_loss_db(2 * LO_NOMINAL, lo_width, F_LO, LO_EDGE)
    params = {"gain_db": 20 * math.log10(gain_open / rho) - switching, "iip3_v": a_cascade * rho,
              "if_noise": twotone.if_noise_density(factor, gain_open, SOURCE_OHM),
              "rin": rin, "cin": cin, "rout": rout, "vcm": vcm, "lo_width": lo_width}
    return params, gain_loaded, a_cascade


def large_signal_fit(chain_gains, reference_db, lo_gain_db, iip3_v, rho, phase_deg):
    """vlim from the whole chain's gain changes at LEVELS_DBM against reference_db (the small-signal
    gain), at the model's pin amplitudes rho times the available amplitude, with the third order's
    phase held; lo_width from the gain's drop at the reduced LO. Returns the fitted values, the rms
    residual of the vlim fit and that of a memoryless third order (phase 0 or 180, the nearer)."""
    amplitudes = [rho * fourier.available_amplitude(level) for level in LEVELS_DBM]
    changes = [chain_gains[level] - reference_db for level in LEVELS_DBM]
    vlim, rms = largesignal.fit_limit(amplitudes, changes, iip3_v, phase_deg)
    memoryless = 0.0 if math.cos(math.radians(phase_deg)) >= 0 else 180.0
    _, rms_other = largesignal.fit_limit(amplitudes, changes, iip3_v, memoryless)
    drop = lo_gain_db - reference_db
    width = largesignal.fit_lo_width(drop, 2 * LO_NOMINAL, 2 * LO_REDUCED, F_LO, LO_EDGE)
    return {"vlim": vlim, "rms_db": rms, "rms_other_db": rms_other, "lo_width": width, "lo_drop_db": drop}


def nf_estimate(folder, cells, env):
    """The nf bench's estimate at this corner, run again here (benches share no results): its gain
    transient is also the whole chain's conversion gain on transistors."""
    sub = folder / "nf"
    sub.mkdir(exist_ok=True)
    child = dict(env, SIGNOFF_DIR=str(sub), SIGNOFF_NETLIST=str(cells))
    done = subprocess.run([sys.executable, "-m", "measure.nf_bench"], env=child, capture_output=True, text=True)
    (sub / "nf_bench.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the nf estimate failed: {(done.stderr or done.stdout).strip()[-300:]}")
    found = {name: float(value) for name, value in enabled.FIGURE.findall(done.stdout)}
    for key in ("nf_dsb_db", "nf_gain_db"):
        if key not in found:
            raise BenchError(f"the nf estimate printed no {key}")
    return found


class Runner:
    """ngspice runs of one folder, each timed; a failed run fails the bench."""

    def __init__(self, folder, env):
        self.folder, self.env, self.seconds = folder, env, {}

    def run(self, name, deck, direct=True):
        started = time.perf_counter()
        log = finish(start(deck, name, self.folder, self.env), self.folder)
        if direct:
            enabled.check_direct(log, name)
        self.seconds[name] = time.perf_counter() - started
        return name


def transistor_plan(lines, nodesets, folder, ports, step_check, chain):
    """[(name, deck)] of the transistor transients, the longest first."""
    static, running = "Xlo lop lon 0 lo_static", lo_line()
    plan = []

    def two_tone(name, level, step, reltol, tones=TONES, record=RECORD, note=""):
        emf = 2 * fourier.available_amplitude(level)
        return (name, transient_deck(f"model bench: whole chain two-tone at {level:g} dBm a tone, LO running{note}",
                                     lines("cut", tone_lines(emf, tones), running) + if_probe_lines(), nodesets,
                                     [IF_PROBE, "v(ifp)", "v(ifn)"], folder / f"{name}.dat", step, reltol, SETTLE + record))

    def mixer(name, level, step):
        icut = ports["cut_gain"] * fourier.available_amplitude(level)
        return (name, transient_deck(f"model bench: mixer two-tone, cut current of {level:g} dBm a tone, LO running",
                                     lines("inject", tone_lines(0), running) + if_probe_lines(), nodesets,
                                     [IF_PROBE, "v(ifp)", "v(ifn)", CUT_CURRENT], folder / f"{name}.dat", step,
                                     RELTOL["mixer"], SETTLE + RECORD, [f".param icut={icut:.9g}"]))

    def front(name, level, step):
        emf = 2 * fourier.available_amplitude(level)
        return (name, transient_deck(f"model bench: front end two-tone at {level:g} dBm a tone, LO static",
                                     lines("cut", tone_lines(emf), static), nodesets, ["v(rfin)", CUT_CURRENT],
                                     folder / f"{name}.dat", step, RELTOL["front"], SETTLE + FRONT_RECORD))

    def gain(name, level, vamp=LO_NOMINAL):
        emf = 2 * fourier.available_amplitude(level)
        return (name, transient_deck(f"model bench: whole chain gain at {level:g} dBm, 10 MHz test IF, LO {2 * vamp:g} V p-p a side",
                                     lines("cut", test_tone_lines(emf), lo_line(vamp)), nodesets, ["v(ifp)", "v(ifn)"],
                                     folder / f"{name}.dat", STEP, RELTOL["large"], GAIN_STOP))

    if chain:
        plan += [two_tone(f"chain_{level_tag(level)}", level, STEP, RELTOL["chain"]) for level in CHAIN_TWO_TONE_DBM]
    if step_check:
        plan += [mixer("mixer_high_half", P_HIGH_DBM, STEP / 2)]
    plan += [mixer("mixer_high", P_HIGH_DBM, STEP), mixer("mixer_low", P_LOW_DBM, STEP)]
    if step_check:
        plan += [front("front_high_half", P_HIGH_DBM, STEP / 2)]
    plan += [front("front_high", P_HIGH_DBM, STEP), front("front_low", P_LOW_DBM, STEP)]
    plan += [two_tone("holdout", HOLDOUT_DBM, STEP, RELTOL["large"], HOLDOUT_TONES, HOLDOUT_RECORD, ", IF tones 15 and 20 MHz, the check no fit saw")]
    plan += [gain(f"gain_{level_tag(level)}", level) for level in reversed(LEVELS_DBM)]
    plan += [gain("gain_lo", P_GAIN_DBM, LO_REDUCED)]
    return plan


def run(step_check=False, chain=False):
    header, cells_path, folder = environment()
    root = Path.cwd()
    board = board_parts(root)
    osdi = root / "build" / "model" / "mote_quad.osdi"
    if not osdi.is_file():
        raise BenchError(f"the compiled model {osdi} is missing: run make model")
    count = jobs()
    top_text = top_subckt(root).text()
    text = cells_path.read_text()
    found = netlist.subckts(text)
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise BenchError(f"the netlist lacks .subckt {', '.join(missing)}")
    merged, before, after = netlist.merge_parallel(text, "mixer_core")
    print(f"note: model bench at {os.environ.get('SIGNOFF_CORNER', '?')}; mixer_core fingers merged, {before} MOS instances into {after}; "
          f"{count} ngspice runs at once")
    cut, cascode = netlist.cut_at_cascode(merged)
    inject, _ = netlist.cut_at_cascode(merged, extra=injection_lines())
    paths = {"cut": folder / "cells_cut.spice", "inject": folder / "cells_inject.spice"}
    paths["cut"].write_text(cut)
    paths["inject"].write_text(inject)
    # the nf estimate runs on the merged netlist, as the nf bench does: on the cut netlist its
    # wake-up from power-down lost the operating point at ss_cold (docs/notes.md)
    paths["merged"] = folder / "cells_merged.spice"
    paths["merged"].write_text(merged)
    env = spice_environment(folder)
    runner = Runner(folder, env)
    started = time.perf_counter()

    def lines(cells, rf, lo):
        return chain_lines(header, paths[cells], board, top_text, rf, lo)

    nodesets = enabled.enabled_nodesets("\n".join(lines("cut", tone_lines(0), "Xlo lop lon 0 lo_static")), folder, env, "model_wake")
    ports_lines = lines("cut", ["Vrf rf_s 0 dc 0 ac 1"], "Xlo lop lon 0 lo_static")
    runner.run("ports", ports_deck(ports_lines, nodesets, folder / "ports.txt"))
    ports = read_values(folder / "ports.txt")
    for key in ("zin_re", "zin_im", "pin_ratio", "cut_gain", "zif_re", "zif_im"):
        if key not in ports:
            raise BenchError(f"the ports run printed no {key}")

    # the nf estimate takes one of the slots: it runs one transient, then short noise analyses
    plan = transistor_plan(lines, nodesets, folder, ports, step_check, chain)
    with concurrent.futures.ThreadPoolExecutor(count) as pool:
        timed_nf = pool.submit(lambda: (time.perf_counter(), nf_estimate(folder, paths["merged"], env), time.perf_counter()))
        futures = [pool.submit(runner.run, name, deck) for name, deck in plan]
        for future in futures:
            future.result()
        nf_start, nf, nf_stop = timed_nf.result()
    runner.seconds["nf_estimate"] = nf_stop - nf_start
    done = {name for name, _ in plan}

    front = {name: front_end_figures(folder / f"{name}.dat", 2 * fourier.available_amplitude(P_HIGH_DBM if "high" in name else P_LOW_DBM))
             for name in done if name.startswith("front")}
    mixer = {name: mixer_figures(folder / f"{name}.dat") for name in done if name.startswith("mixer")}
    first = block_summary(front["front_high"], front["front_low"], front.get("front_high_half"))
    second = block_summary(mixer["mixer_high"], mixer["mixer_low"], mixer.get("mixer_high_half"))
    chain_gain_db = nf["nf_gain_db"]
    chain_gains = {level: gain_figures(folder / f"gain_{level_tag(level)}.dat", 2 * fourier.available_amplitude(level)) for level in LEVELS_DBM}
    lo_gain = gain_figures(folder / "gain_lo.dat", 2 * fourier.available_amplitude(P_GAIN_DBM))
    cascade_phase = twotone.cascade_phase_deg(first["intercept"], first["transfer"], second["intercept"], first["phase"], second["phase"])

    # small-signal parameters, then the fits, then gain_db again with the fitted lo_width
    params, gain_cascade, a_cascade = model_parameters(ports, first, second, nf["nf_dsb_db"], mixer["mixer_high"]["vcm"])
    fit = large_signal_fit({level: found["gain_db"] for level, found in chain_gains.items()}, chain_gain_db, lo_gain["gain_db"],
                           params["iip3_v"], ports["pin_ratio"], cascade_phase)
    params, gain_cascade, a_cascade = model_parameters(ports, first, second, nf["nf_dsb_db"], mixer["mixer_high"]["vcm"], fit["lo_width"])
    params |= {"im3_phase": cascade_phase, "f_rf": F_LO + F_TEST_IF, "vlim": fit["vlim"] if math.isfinite(fit["vlim"]) else 1e3}

    # the model on the same board
    def single(name, level, vamp=LO_NOMINAL):
        emf = 2 * fourier.available_amplitude(level)
        return (name, model_tran_deck(f"model bench: the model's gain at {level:g} dBm, LO {2 * vamp:g} V p-p a side", board, osdi, params,
                                      test_tone_lines(emf), GAIN_STOP, folder / f"{name}.dat", vamp))

    def pair(name, level, tones=TONES, record=RECORD):
        return (name, model_tran_deck(f"model bench: the model's two-tone at {level:g} dBm a tone", board, osdi, params,
                                      tone_lines(2 * fourier.available_amplitude(level), tones), SETTLE + record, folder / f"{name}.dat"))

    sweep = {f"model_sweep_{level_tag(level)}": level for level in SWEEP_DBM} if chain else {}
    model_runs = [single("model_gain", P_GAIN_DBM), *(single(f"model_gain_{level_tag(level)}", level) for level in LEVELS_DBM),
                  single("model_gain_lo", P_GAIN_DBM, LO_REDUCED),
                  pair("model_high", P_HIGH_DBM), pair("model_low", P_LOW_DBM),
                  pair("model_holdout", HOLDOUT_DBM, HOLDOUT_TONES, HOLDOUT_RECORD),
                  *(pair(name, level) for name, level in sweep.items()),
                  ("model_noise", model_noise_deck(board, osdi, params, folder / "model_noise.txt"))]
    with concurrent.futures.ThreadPoolExecutor(count) as pool:
        list(pool.map(lambda item: runner.run(item[0], item[1], direct=False), model_runs))

    model_gain_db = gain_figures(folder / "model_gain.dat", 2 * fourier.available_amplitude(P_GAIN_DBM))["gain_db"]
    model_gains = {level: gain_figures(folder / f"model_gain_{level_tag(level)}.dat", 2 * fourier.available_amplitude(level))["gain_db"]
                   for level in LEVELS_DBM}
    model_lo_db = gain_figures(folder / "model_gain_lo.dat", 2 * fourier.available_amplitude(P_GAIN_DBM))["gain_db"]
    model_levels = {}
    for name, level in (("model_high", P_HIGH_DBM), ("model_low", P_LOW_DBM)):
        found, _, _ = if_figures(folder / f"{name}.dat")
        model_levels[name] = found | {"input": fourier.available_amplitude(level)}
    high, low = model_levels["model_high"], model_levels["model_low"]
    model_iip3 = twotone.intercept(high["input"], high["fundamental"], high["im3_low"])
    noise_table = benchpost.read_table(folder / "model_noise.txt")
    onoise = float(benchpost.column(noise_table, "onoise_spectrum")[0])
    model_nf = 10 * math.log10(twotone.noise_factor(onoise, 10 ** (model_gain_db / 20)))
    holdout = holdout_figures(folder / "holdout.dat")
    model_holdout = holdout_figures(folder / "model_holdout.dat")

    figures = {
        "front_gain_ms": first["transfer"] * 1e3,
        "front_iip3_dbm": twotone.available_dbm(first["intercept"]),
        "front_iip3_upper_dbm": twotone.available_dbm(first["intercept_upper"]),
        "front_im3_slope": first["slope"],
        "front_im3_slope_upper": first["slope_upper"],
        "front_im3_phase_deg": first["phase"],
        "mixer_gain_ohm": second["transfer"],
        "mixer_iip3_ma": second["intercept"] * 1e3,
        "mixer_iip3_upper_ma": second["intercept_upper"] * 1e3,
        "mixer_im3_slope": second["slope"],
        "mixer_im3_slope_upper": second["slope_upper"],
        "mixer_im3_phase_deg": second["phase"],
        "mixer_if_cm_drift_mv": mixer["mixer_high"]["drift"] * 1e3,
        "cascade_gain_db": 20 * math.log10(gain_cascade),
        "chain_gain_db": chain_gain_db,
        "cascade_error_db": abs(20 * math.log10(gain_cascade) - chain_gain_db),
        "cascade_iip3_dbm": twotone.available_dbm(a_cascade),
        "cascade_im3_phase_deg": cascade_phase,
        "pin_ratio": ports["pin_ratio"],
        "param_gain_db": params["gain_db"],
        "param_iip3_mv": params["iip3_v"] * 1e3,
        "param_im3_phase_deg": cascade_phase,
        "param_vlim_mv": params["vlim"] * 1e3,
        "param_lo_width_mv": params["lo_width"] * 1e3,
        "param_if_noise_nv": params["if_noise"] * 1e9,
        "param_rin_ohm": params["rin"],
        "param_cin_ff": params["cin"] * 1e15,
        "param_rout_ohm": params["rout"],
        "param_vcm_v": params["vcm"],
        "vlim_fit_rms_db": fit["rms_db"],
        "vlim_fit_rms_memoryless_db": fit["rms_other_db"],
        "nf_estimate_db": nf["nf_dsb_db"],
        "model_nf_db": model_nf,
        "model_gain_db": model_gain_db,
        "gain_error_db": abs(model_gain_db - chain_gain_db),
    }
    for level in LEVELS_DBM:
        tag = f"{-level:g}dbm"
        figures |= {f"chain_gain_{tag}_db": chain_gains[level]["gain_db"],
                    f"chain_gain_{tag}_first_db": chain_gains[level]["first_db"],
                    f"model_gain_{tag}_db": model_gains[level],
                    f"gain_error_{tag}_signed_db": model_gains[level] - chain_gains[level]["gain_db"]}
    figures |= {
        "gain_error_20dbm_db": abs(model_gains[ROW_DBM] - chain_gains[ROW_DBM]["gain_db"]),
        "chain_lo_drop_db": fit["lo_drop_db"],
        "model_lo_drop_db": model_lo_db - model_gain_db,
        "lo_drop_error_db": (model_lo_db - model_gain_db) - fit["lo_drop_db"],
        "holdout_chain_fundamental_dbv": 20 * math.log10(holdout["fundamental"]),
        "holdout_chain_im3_dbv": 20 * math.log10(holdout["im3_low"]),
        "holdout_fundamental_error_db": twotone.change_db(holdout["fundamental"], model_holdout["fundamental"]),
        "holdout_im3_error_db": twotone.change_db(holdout["im3_low"], model_holdout["im3_low"]),
        "holdout_chain_im3_phase_deg": holdout["phases"][0],
        "holdout_model_im3_phase_deg": model_holdout["phases"][0],
        "iip3_dbm": twotone.available_dbm(model_iip3),
        "model_im3_slope": twotone.im3_slope(low["input"], low["im3_low"], high["input"], high["im3_low"]),
    }
    if step_check:
        a_halved = twotone.cascade_intercept(first["intercept_halved"], first["transfer"], second["intercept_halved"])
        figures |= {"front_step_db": first["step_db"], "mixer_step_db": second["step_db"],
                    "cascade_step_db": twotone.available_dbm(a_halved) - twotone.available_dbm(a_cascade)}
    print_figures(figures)
    for name, seconds in sorted(runner.seconds.items(), key=lambda item: -item[1]):
        print(f"note: {name} took {seconds:.0f} s")
    print(f"note: {sum(runner.seconds.values()):.0f} s of runs in {time.perf_counter() - started:.0f} s, {count} at once")
    if chain:
        rows = {("model", level): if_figures(folder / f"{name}.dat")[0] for name, level in sweep.items()}
        for level in CHAIN_TWO_TONE_DBM:
            rows[("transistors", level)] = if_figures(folder / f"chain_{level_tag(level)}.dat")[0]
        high, low = rows[("transistors", P_HIGH_DBM)], rows[("transistors", P_LOW_DBM)]
        print_figures({"chain_iip3_dbm": twotone.available_dbm(twotone.intercept(fourier.available_amplitude(P_HIGH_DBM), high["fundamental"], high["im3_low"])),
                       "chain_im3_slope": twotone.im3_slope(fourier.available_amplitude(P_LOW_DBM), low["im3_low"],
                                                            fourier.available_amplitude(P_HIGH_DBM), high["im3_low"])})
        write_curve(folder / "twotone.csv", rows)
        write_gains(folder / "gains.csv", chain_gain_db, model_gain_db, chain_gains, model_gains, lo_gain["gain_db"], model_lo_db)


def write_curve(path, rows):
    """The datasheet's two-tone curve: {(source, available dBm a tone): two-tone figures} as CSV of
    the differential IF fundamental and the IM3 at the 2 MHz IF, in dBV."""
    lines = ["source,pin_dbm,fundamental_dbv,im3_dbv"]
    for (source, level), found in sorted(rows.items()):
        lines.append(f"{source},{level:.2f},{20 * math.log10(found['fundamental']):.4f},{20 * math.log10(found['im3_low']):.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_gains(path, chain_small, model_small, chain_gains, model_gains, chain_lo, model_lo):
    """The gain comparison of the record: level, LO drive, the whole chain's and the model's gain in dB."""
    lines = ["pin_dbm,lo_vpp_a_side,transistors_db,model_db"]
    lines.append(f"{P_GAIN_DBM:.2f},{2 * LO_NOMINAL:g},{chain_small:.4f},{model_small:.4f}")
    lines += [f"{level:.2f},{2 * LO_NOMINAL:g},{chain_gains[level]['gain_db']:.4f},{model_gains[level]:.4f}" for level in LEVELS_DBM]
    lines.append(f"{P_GAIN_DBM:.2f},{2 * LO_REDUCED:g},{chain_lo:.4f},{model_lo:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not set(argv) <= {"--step-check", "--chain"} or len(set(argv)) != len(argv):
        print("usage: python3 -m measure.model_bench [--step-check] [--chain]", file=sys.stderr)
        return 2
    try:
        run("--step-check" in argv, "--chain" in argv)
    except (BenchError, netlist.NetlistError, ValueError, KeyError, OSError) as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
