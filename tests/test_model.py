"""The Verilog-A model (model/mote_quad.va, compiled by `make model`) in ngspice at fixed parameters.

Each deck in tests/cases/model_*.sp holds one .param line with every model parameter; a run
changes some of them. A missing compiled model or ngspice fails every test here.
"""
import math
import os
import re
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from measure import fourier, largesignal, ngspice, rawfile, twotone

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
OSDI = ROOT / "build" / "model" / "mote_quad.osdi"

# the LO of lo_src in benches/board.sp: 0.2 V a side (0.4 V differential), 40 ps edges
F_LO = 2.438e9
LO_AMPLITUDE = 0.4
LO_EDGE = 40e-12
SETTLE = 5e-9


def simulate(folder, case, **changes):
    """Run tests/cases/CASE.sp with the .param values changed; returns the log. BenchError if ngspice fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not OSDI.is_file():
        pytest.fail(f"no compiled model at {OSDI}: run `make model`")
    text = (CASES / f"{case}.sp").read_text().replace("ROOT/", f"{ROOT}/")
    lines = [index for index, line in enumerate(text.split("\n")) if line.startswith(".param ")]
    assert len(lines) == 1, f"{case}.sp must hold one .param line, not {len(lines)}"
    split = text.split("\n")
    values = dict(word.split("=", 1) for word in split[lines[0]].split()[1:])
    unknown = set(changes) - set(values)
    assert not unknown, f"{case}.sp has no parameter {', '.join(sorted(unknown))}"
    values.update({name: f"{value:.9g}" for name, value in changes.items()})
    split[lines[0]] = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "HOME": str(folder)}
    run = ngspice.start("\n".join(split), case, folder, env)
    return ngspice.finish(run, folder)


def transient(folder, case, **changes):
    started = time.perf_counter()
    simulate(folder, case, **changes)
    seconds = time.perf_counter() - started
    plot = rawfile.read_ascii(folder / f"{case}.raw")[0]
    return plot["time"], plot["v(ifp)"] - plot["v(ifn)"], seconds


def switching_loss_db(lo_width, amplitude=LO_AMPLITUDE):
    """Fundamental of tanh(v_lo / lo_width) for the board's trapezoid LO, over the 4/pi of a square, in dB."""
    period = 1.0 / F_LO
    t = (np.arange(400000) + 0.5) * period / 400000
    half = LO_EDGE / 2.0
    ramp = np.where(t < period / 2, np.minimum(t, period / 2 - t), -np.minimum(t - period / 2, period - t)) / half
    v_lo = amplitude * np.clip(ramp, -1.0, 1.0)
    fundamental = abs(2.0 * np.mean(np.tanh(v_lo / lo_width) * np.exp(-2j * np.pi * t / period)))
    return 20.0 * math.log10(fundamental / (4.0 / math.pi))


# 1. CONVERSION GAIN

VRF = 1e-3       # 1 mV: the tanh of iip3_v = 0.1 V compresses it by (VRF/iip3_v)^2, 0.0009 dB
LARGE = 30e-3    # a tone near the limit: iip3_v 0.1 V expanding, vlim 0.08 V
# (gain_db, lo_width, vamp, vrf, im3_phase, vlim) of each conversion-gain run
GAIN_RUNS = {"20": (20.0, 0.05, 0.2, VRF, 180, 0.05), "26": (26.0, 0.05, 0.2, VRF, 180, 0.05),
             "wide": (20.0, 0.2, 0.2, VRF, 180, 0.05), "w80": (20.0, 0.08, 0.2, VRF, 180, 0.05), "w80_low_lo": (20.0, 0.08, 0.05, VRF, 180, 0.05),
             "small_expanding": (20.0, 0.05, 0.2, VRF, 0, 0.08), "large_expanding": (20.0, 0.05, 0.2, LARGE, 0, 0.08),
             "large_compressing": (20.0, 0.05, 0.2, LARGE, 180, 0.04),
             "small_60": (20.0, 0.05, 0.2, VRF, 60, 0.08), "large_60": (20.0, 0.05, 0.2, LARGE, 60, 0.08)}


@pytest.fixture(scope="module")
def gains(tmp_path_factory):
    """Conversion gain in dB over one 2 MHz period after 5 ns, for each of GAIN_RUNS."""
    results = {}
    for name, (gain, width, vamp, vrf, phase, vlim) in GAIN_RUNS.items():
        folder = tmp_path_factory.mktemp(f"gain_{name}")
        t, vd, seconds = transient(folder, "model_gain", gain_db=gain, lo_width=width, vamp=vamp, iip3_v=0.1, im3_phase=phase, vlim=vlim, vrf=vrf)
        amplitude = abs(fourier.phasor(t, vd, 2e6, SETTLE, SETTLE + 0.5e-6))
        results[name] = fourier.gain_db(amplitude, vrf)
        print(f"{name}: {results[name]:.4f} dB, ngspice run {seconds:.1f} s")
    return results


def test_conversion_gain_equals_gain_db(gains):
    # the 40 ps edges through tanh(v/0.05) cost 0.005 dB, the tanh compression 0.001 dB
    expected = 20.0 + switching_loss_db(0.05) + 20 * math.log10(1 - (VRF / 0.1) ** 2)
    assert gains["20"] == pytest.approx(expected, abs=0.01)
    assert gains["20"] == pytest.approx(20.0, abs=0.02)


def test_gain_db_26_reads_6_db_above_gain_db_20(gains):
    assert gains["26"] - gains["20"] == pytest.approx(6.0, abs=0.01)


def test_wide_lo_width_costs_its_switching_loss(gains):
    # tanh(v/0.2) over a 0.4 V LO loses 0.38 dB of the square's fundamental
    loss = switching_loss_db(0.2)
    assert loss == pytest.approx(-0.380, abs=0.005)
    assert gains["wide"] - gains["20"] == pytest.approx(loss - switching_loss_db(0.05), abs=0.01)
    assert largesignal.switching_loss_db(LO_AMPLITUDE, 0.2, F_LO, LO_EDGE) == pytest.approx(loss, abs=1e-3)


def test_reduced_lo_drive_costs_what_the_fit_assumes(gains):
    # 0.1 V p-p a side against 0.4 V: the drop that measure/largesignal.py fits lo_width to
    drop = gains["w80_low_lo"] - gains["w80"]
    expected = switching_loss_db(0.08, 0.1) - switching_loss_db(0.08)
    assert expected == pytest.approx(-1.51, abs=0.01)
    assert drop == pytest.approx(expected, abs=0.02)
    assert largesignal.fit_lo_width(drop, 0.4, 0.1, F_LO, LO_EDGE) == pytest.approx(0.08, rel=0.01)


def test_large_tone_moves_the_gain_as_the_equation_says(gains):
    # the describing function of measure/largesignal.py, which the bench fits vlim with
    for name, small, phase, vlim in (("large_expanding", "small_expanding", 0, 0.08), ("large_compressing", "20", 180, 0.04),
                                     ("large_60", "small_60", 60, 0.08)):
        change = gains[name] - gains[small]
        expected = largesignal.gain_change_db(LARGE, 0.1, phase, vlim) - largesignal.gain_change_db(VRF, 0.1, phase, vlim)
        print(f"{name}: {change:+.4f} dB, equation {expected:+.4f} dB")
        assert abs(expected) > 0.2
        assert change == pytest.approx(expected, abs=0.01)
    assert gains["large_expanding"] > gains["small_expanding"] and gains["large_compressing"] < gains["20"]
    # at 60 degrees only half of the cubic lies in phase: less expansion than at 0
    assert gains["large_expanding"] - gains["small_expanding"] > gains["large_60"] - gains["small_60"] + 0.1


# 2. TWO-TONE

BACKOFF_DB = (25.0, 30.0)     # tone amplitude below iip3_v; the tanh's fifth order moves IM3 by 0.18 dB at 25 dB


def compressor_lines(amplitude, iip3, phase_deg=180, vlim=None):
    """Amplitudes of one fundamental and of one IM3 line of the model's y(x) (by default the plain
    y = (iip3/2) tanh(2 x / iip3)) for two tones of this amplitude each, on a grid of both tones' phases;
    both tones lie near f_rf, so d/dt over w_rf is the sum of the two phase derivatives."""
    phase = 2 * np.pi * np.arange(256) / 256
    first, second = np.meshgrid(phase, phase, indexing="ij")
    x = amplitude * (np.cos(first) + np.cos(second))
    dx3 = 3 * x ** 2 * amplitude * (-np.sin(first) - np.sin(second))
    y = largesignal.compressor(x, iip3, phase_deg, iip3 / 2 if vlim is None else vlim, dx3)
    lines = np.fft.fft2(y) / y.size
    return 2 * abs(lines[1, 0]), 2 * abs(lines[2, -1])


def test_compressor_lines_follow_the_third_order_series():
    # far below the intercept the series x - (4/3) x^3 / iip3^2 holds: IM3 = A^3 / iip3^2
    fundamental, im3 = compressor_lines(1e-4, 0.1)
    assert fundamental == pytest.approx(1e-4, rel=1e-5)
    assert im3 == pytest.approx(1e-12 / 0.01, rel=1e-4)


EXPANDING_VLIM = 0.2       # with an expanding in-phase part: the limit far above the tones
PHASES_DEG = (180, 0, 90, -60)


@pytest.fixture(scope="module")
def two_tones(tmp_path_factory):
    """{(iip3_v, backoff, im3_phase): (tone amplitude, {IF MHz: amplitude}, (lower, upper) IM3 phase)}:
    tones at 2.440 and 2.441 GHz; the compressing runs at vlim = iip3_v / 2, the plain tanh."""
    results = {}
    for iip3, backoff, phase in ((0.1, BACKOFF_DB[0], 180), (0.1, BACKOFF_DB[1], 180), (0.04, BACKOFF_DB[0], 180), (0.1, BACKOFF_DB[0], 0),
                                (0.1, BACKOFF_DB[0], 90), (0.1, BACKOFF_DB[0], -60)):
        folder = tmp_path_factory.mktemp(f"two_tone_{iip3:g}_{backoff:g}_{phase}")
        vrf = iip3 * 10 ** (-backoff / 20)
        vlim = iip3 / 2 if phase == 180 else EXPANDING_VLIM
        t, vd, seconds = transient(folder, "model_two_tone", gain_db=20.0, iip3_v=iip3, im3_phase=phase, vlim=vlim, vrf=vrf)
        lines = {mhz: abs(fourier.phasor(t, vd, mhz * 1e6, SETTLE, SETTLE + 1e-6)) for mhz in (1, 2, 3, 4)}
        phases = twotone.im3_phases_deg(t, vd, (2e6, 3e6), (1e6, 4e6), SETTLE, SETTLE + 1e-6)
        results[iip3, backoff, phase] = vrf, lines, phases
        print(f"iip3_v {iip3:g} V, im3_phase {phase}, tones {vrf * 1e3:.4f} mV: fundamentals {lines[2]:.6g} {lines[3]:.6g} V, "
              f"IM3 {lines[1]:.5g} {lines[4]:.5g} V at {phases[0]:.1f} and {phases[1]:.1f} deg, ngspice run {seconds:.1f} s, {len(t)} points")
    return results


def intercepts(vrf, lines):
    """Input intercept amplitude (V) from each side: the 2 MHz tone with IM3 at 1 MHz, the 3 MHz with 4 MHz."""
    return [vrf * math.sqrt(lines[fundamental] / lines[im3]) for fundamental, im3 in ((2, 1), (3, 4))]


@pytest.mark.parametrize("iip3, backoff, phase", [(0.1, BACKOFF_DB[0], 180), (0.1, BACKOFF_DB[1], 180), (0.04, BACKOFF_DB[0], 180),
                                                  (0.1, BACKOFF_DB[0], 0), (0.1, BACKOFF_DB[0], 90), (0.1, BACKOFF_DB[0], -60)])
def test_two_tone_lines_follow_the_model_equation(two_tones, iip3, backoff, phase):
    vrf, lines, _ = two_tones[iip3, backoff, phase]
    fundamental, im3 = compressor_lines(vrf, iip3, phase, iip3 / 2 if phase == 180 else EXPANDING_VLIM)
    conversion = 10 ** (20.0 / 20) * 10 ** (switching_loss_db(0.05) / 20)
    for mhz, expected in ((2, fundamental), (3, fundamental), (1, im3), (4, im3)):
        assert 20 * math.log10(lines[mhz] / (conversion * expected)) == pytest.approx(0.0, abs=0.05), mhz


@pytest.mark.parametrize("iip3, phase", [(0.1, 180), (0.04, 180), (0.1, 0), (0.1, 90), (0.1, -60)])
def test_two_tone_intercept_equals_iip3_v(two_tones, iip3, phase):
    vrf, lines, _ = two_tones[iip3, BACKOFF_DB[0], phase]
    for intercept in intercepts(vrf, lines):
        print(f"iip3_v {iip3:g} V, im3_phase {phase}: intercept {intercept:.5g} V, {20 * math.log10(intercept / iip3):+.3f} dB")
        assert 20 * math.log10(intercept / iip3) == pytest.approx(0.0, abs=0.5)


def test_im3_phase_sets_the_products_phase(two_tones):
    # the phase the model bench reads from the transistors' products: 0 expanding, 180 compressing,
    # and any phase between through the derivative term (a swapped phase of that term reads -90 for 90)
    for expected in PHASES_DEG:
        _, _, phases = two_tones[0.1, BACKOFF_DB[0], expected]
        for phase in phases:
            assert abs(math.remainder(phase - expected, 360.0)) < 2.0, (expected, phases)


def test_im3_slope_is_3_to_1(two_tones):
    (v_high, high, _), (v_low, low, _) = two_tones[0.1, BACKOFF_DB[0], 180], two_tones[0.1, BACKOFF_DB[1], 180]
    step = 20 * math.log10(v_high / v_low)
    assert step == pytest.approx(5.0, abs=1e-6)
    # the equation's own slope, 2.98 here, for the tanh's fifth order
    (f_high, im3_high), (f_low, im3_low) = compressor_lines(v_high, 0.1), compressor_lines(v_low, 0.1)
    for im3 in (1, 4):
        slope = 20 * math.log10(high[im3] / low[im3]) / step
        print(f"IM3 at {im3} MHz: slope {slope:.4f} over {step:.2f} dB")
        assert slope == pytest.approx(3.0, abs=0.1)
        assert slope == pytest.approx(20 * math.log10(im3_high / im3_low) / step, abs=0.01)
    for fundamental in (2, 3):
        slope = 20 * math.log10(high[fundamental] / low[fundamental]) / step
        assert slope == pytest.approx(20 * math.log10(f_high / f_low) / step, abs=0.002)


# 3. PORTS

@pytest.fixture(scope="module")
def ports(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ports")
    params = dict(gain_db=20.0, rin=40.0, cin=1.2e-12, rout=180.0, vcm=0.95)
    simulate(folder, "model_ports", **params)
    op = rawfile.read_ascii(folder / "model_ports_op.raw")[0]
    ac = rawfile.read_ascii(folder / "model_ports_ac.raw")[0]
    return params, op, ac


def test_rf_port_is_rin_in_series_with_cin(ports):
    params, _, ac = ports
    assert ac["frequency"][0].real == pytest.approx(2.44e9)
    impedance = complex(ac["v(rf1)"][0] / -ac["i(v1)"][0])
    reactance = -1 / (2 * math.pi * 2.44e9 * params["cin"])
    print(f"RF port at 2.44 GHz: {impedance.real:.4f} {impedance.imag:+.4f}j ohm")
    assert impedance.real == pytest.approx(params["rin"], rel=1e-6)
    assert impedance.imag == pytest.approx(reactance, rel=1e-6)


def test_if_loaded_with_rout_per_side_halves(ports):
    params, _, ac = ports
    gain = 10 ** (params["gain_db"] / 20) * math.pi / 2 * math.tanh(LO_AMPLITUDE / 0.05)
    open_if = complex(ac["v(if1p)"][0] - ac["v(if1n)"][0])
    loaded = complex(ac["v(if2p)"][0] - ac["v(if2n)"][0])
    # LO high and a rising RF input raise ifp above ifn
    assert open_if.real == pytest.approx(gain, rel=1e-6)
    assert abs(open_if.imag) < 1e-9 * gain
    assert loaded / open_if == pytest.approx(0.5, rel=1e-6)


def test_swapped_lo_pins_invert_the_if(ports):
    _, _, ac = ports
    open_if = complex(ac["v(if1p)"][0] - ac["v(if1n)"][0])
    swapped = complex(ac["v(if3p)"][0] - ac["v(if3n)"][0])
    assert swapped / open_if == pytest.approx(-1.0, rel=1e-6)


def test_if_sits_at_vcm(ports):
    params, op, _ = ports
    for side in ("if1p", "if1n"):
        assert op[f"v({side})"][0] == pytest.approx(params["vcm"], rel=1e-9)
    # rout per side to vss divides vcm by two
    for side in ("if2p", "if2n"):
        assert op[f"v({side})"][0] == pytest.approx(params["vcm"] / 2, rel=1e-9)


# 4. NOISE

@pytest.mark.parametrize("density, rout", [(20e-9, 180.0), (7e-9, 1000.0)])
def test_open_if_noise_density_is_if_noise(tmp_path, density, rout):
    simulate(tmp_path, "model_noise", if_noise=density, rout=rout)
    plot = rawfile.read_ascii(tmp_path / "model_noise.raw")[0]
    frequency, spectrum = plot["frequency"], plot["onoise_spectrum"]
    at_1mhz = spectrum[np.argmin(abs(frequency - 1e6))]
    assert frequency[np.argmin(abs(frequency - 1e6))] == pytest.approx(1e6)
    print(f"if_noise {density:g}, rout {rout:g}: {at_1mhz:.6g} V/sqrt(Hz) at 1 MHz")
    assert at_1mhz == pytest.approx(density, rel=1e-6)
    # white from 1 kHz to 100 MHz
    assert len(spectrum) == 6
    assert spectrum == pytest.approx(np.full(6, density), rel=1e-6)


def test_zero_if_noise_is_silent(tmp_path):
    simulate(tmp_path, "model_noise", if_noise=0.0)
    plot = rawfile.read_ascii(tmp_path / "model_noise.raw")[0]
    assert np.all(plot["onoise_spectrum"] < 1e-15)


# 5. BAD INPUT

@pytest.mark.parametrize("name, value", [("rout", 0.0), ("rout", -180.0), ("iip3_v", 0.0), ("iip3_v", -0.1),
                                         ("lo_width", 0.0), ("cin", -1e-12), ("if_noise", -1e-9), ("im3_phase", 181.0),
                                         ("im3_phase", -190.0), ("f_rf", 0.0), ("vlim", 0.0), ("vlim", -0.05)])
def test_out_of_range_parameter_stops_ngspice(tmp_path, name, value):
    with pytest.raises(ngspice.BenchError):
        simulate(tmp_path, "model_ports", **{name: value})
    log = (tmp_path / "model_ports.log").read_text()
    assert re.search(rf"Parameter {name} is out of bounds", log), log[-600:]
    assert not (tmp_path / "model_ports_op.raw").exists()


def test_in_range_parameters_run(tmp_path):
    # the same deck as above with every value in range, so the failure above is the range's
    simulate(tmp_path, "model_ports", rout=180.0, iip3_v=0.1)
    assert (tmp_path / "model_ports_op.raw").is_file()
