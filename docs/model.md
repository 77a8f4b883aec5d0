# The Verilog-A model

model/mote_quad.va is a behavioural model of the whole front end, from the RF pad to the
differential IF: one RF nonlinearity (a complex third order and a limit), one switching function
and a Thevenin IF port.
`make model` compiles it with OpenVAF into build/model/mote_quad.osdi (`openvaf --target_cpu
generic model/mote_quad.va -o build/model/mote_quad.osdi`); `make test` builds it first. No .osdi
is committed.

In ngspice the .osdi is loaded with `osdi build/model/mote_quad.osdi` in .spiceinit (or
`pre_osdi` in a .control block), and an instance line starts with N:

```
N1 rfin lop lon ifp ifn vss mq
.model mq mote_quad gain_db=23.5 iip3_v=0.35 im3_phase=63 vlim=0.32 if_noise=12n rin=37 cin=447f rout=180 vcm=0.98 lo_width=0.08
```

## Ports and parameters

Ports, in order: rfin, lop, lon, ifp, ifn, vss. The model has no supply or enable pins.

| parameter | meaning | unit | default | range |
|---|---|---|---|---|
| gain_db | conversion voltage gain, RF amplitude of v(rfin, vss) to the differential open-circuit IF amplitude v(ifp, ifn) | dB | 23.5 | any |
| iip3_v | input third-order intercept, peak amplitude per tone of v(rfin, vss) | V | 0.1 | (0, inf) |
| im3_phase | phase of the third order against a memoryless expanding cubic: 0 expands the gain, 180 compresses | deg | 180 | [-180, 180] |
| f_rf | RF frequency at which the third order's quadrature part has its stated phase | Hz | 2.44G | (0, inf) |
| vlim | large-signal limit of the RF path, at rfin | V | 0.05 | (0, inf) |
| if_noise | white noise density of the differential open-circuit IF voltage | V/sqrt(Hz) | 0 | [0, inf) |
| rin | RF port series resistance, rfin to vss | ohm | 50 | (0, inf) |
| cin | RF port series capacitance, rfin to vss | F | 1p | (0, inf) |
| rout | IF port resistance per side | ohm | 180 | (0, inf) |
| vcm | IF output common-mode level | V | 1.0 | any |
| lo_width | differential LO voltage over which the switching function changes sign | V | 0.05 | (0, inf) |

A value outside its range stops ngspice in the model's setup with "Parameter rout is out of
bounds!" and "doAnalyses: 1 errors occurred during initialization detected in routine OSDI
setup_model", exit status 1, and no analysis runs.

## Equations

- RF port: rfin -- rin -- inner node -- cin -- vss, noiseless.
- x = V(rfin, vss); y = vlim tanh(u / vlim), u = x + c x^3 + a3s d(x^3)/dt / (2 pi f_rf), with
  a3 = (4/3) / iip3_v^2 exp(j im3_phase) = a3c + j a3s and c = a3c + 1/(3 vlim^2) (held at 0 or
  above). For tones near f_rf the derivative leads by 90 degrees, so the third order of y is the
  complex a3: its size alone puts the two-tone input intercept, where the fundamental and IM3
  amplitudes meet, at iip3_v per tone, and its phase is the IM3's against its tones. vlim sets the
  fifth order and bounds |y|. With im3_phase 180 and vlim = iip3_v/2 the model is the plain
  tanh, y = (iip3_v/2) tanh(2 x / iip3_v). The derivative is taken on an inner node (a 1 ohm branch
  whose current is ddt(x^3) / (2 pi f_rf)), so no ddt sits inside the tanh.
- s = tanh(V(lop, lon) / lo_width), a smooth sign of the LO.
- vo = 10^(gain_db/20) (pi/2) y s. Mixing with a square of unit amplitude passes 2/pi of the RF
  amplitude to the IF, so with an ideal square LO the IF amplitude is the gain times the RF amplitude.
- IF port, a Thevenin source through rout on each side:
  I(ifp, vss) = (V(ifp, vss) - vcm - vo/2) / rout and I(ifn, vss) = (V(ifn, vss) - vcm + vo/2) / rout.
- Noise: a white current between ifp and ifn of density if_noise^2 / (2 rout)^2, so the
  differential open-circuit noise density is if_noise, whatever rout.

Everything is a smooth function of the port voltages, as OpenVAF needs; there are no events,
delays or timers.

## Running it

Two settings decide how exact a transient run of the model is, both met while writing the tests
(docs/notes.md, Model):

- The step must resolve the LO crossing, not only the RF. With the board's LO (0.4 V differential,
  40 ps edges) tanh(v / 0.05) turns over in about 5 ps. At a 5 ps maximum step a two-tone IM3 read
  1.3 to 1.5 dB high; at 2 ps it reads within 0.02 dB of the equation. The decks use 2 ps.
- The IF nodes sit at vcm, and Newton accepts an error of reltol x vcm a side: 1 mV at the default
  reltol of 1e-3, against an IF of tens of mV and an IM3 60 dB below it. The decks set
  reltol=1e-6 and vntol=1e-9.

A two-tone run of 1.005 us at a 2 ps step (534150 points) takes 4.4 to 5.3 s on one thread.

## What the tests show

tests/test_model.py runs ngspice on the compiled model at fixed parameters, with the decks in
tests/cases/model_*.sp and the LO of benches/board.sp (lo_src, 2.438 GHz). Figures below come from
`python3 -m pytest -q -s tests/test_model.py` on 2026-12-24, on the model alone (no transistors,
no corner); all 39 tests passed.

| test | condition | result | expected |
|---|---|---|---|
| conversion gain | 1 mV tone at 2.440 GHz, IF open, one 2 MHz period after 5 ns, gain_db 20 | 19.9939 dB | 19.9939 dB: 20 less 0.0052 dB for the LO edges through the tanh and 0.0009 dB of compression |
| gain step | gain_db 26 against 20 | 6.0000 dB | 6 dB |
| LO width | lo_width 0.2 against 0.05 | -0.375 dB | -0.375 dB, from the LO waveform through the tanh |
| reduced LO | 0.1 against 0.4 V p-p a side, lo_width 0.08 V | -1.510 dB | -1.51 dB from the LO waveform through the tanh, and lo_width 0.08 V back from measure/largesignal.py's fit |
| large tone | 30 mV against 1 mV: im3_phase 0 with vlim 80 mV, 180 with 40 mV, 60 with 80 mV | +0.637, -0.785, +0.329 dB | the describing function of measure/largesignal.py, within 0.01 dB |
| two-tone intercept | tones 25 dB below iip3_v, 2.440 and 2.441 GHz, IM3 at 1 and 4 MHz; im3_phase 180, 0, 90, -60 | +0.050, +0.056, +0.010, +0.033 dB (iip3_v 0.1 V), +0.049 dB (0.04 V, 180) | within 0.06 dB from the fifth order; the tests hold 0.5 dB |
| IM3 phase | the same runs | 180.0, 0.0, 89.4, -59.6 deg | im3_phase within 2 deg (a swapped derivative would read -90 for 90) |
| lines | fundamentals and IM3 against the equation's own lines | within 0.05 dB | |
| IM3 slope | 25 and 30 dB below iip3_v = 0.1 V | 2.977 both sides | 2.977 from the equation; the tests hold 3 within 0.1 |
| RF port | .ac at 2.44 GHz, rin 40 ohm, cin 1.2 pF | 40.0000 - 54.3562j ohm | rin + 1/(j w cin) |
| IF port | rout to vss on each side; LO pins swapped | half the open IF; the IF inverted | 0.5; -1 |
| common mode | operating point | vcm, and vcm/2 with rout to vss on each side | |
| noise | .noise at v(ifp, ifn), IF open, 1 kHz to 100 MHz | 20 nV/sqrt(Hz) at rout 180 ohm, 7 nV/sqrt(Hz) at 1 kohm, flat | if_noise |
| range | rout 0 or -180, iip3_v 0 or -0.1, lo_width 0, cin -1p, if_noise -1n, im3_phase 181 or -190, f_rf 0, vlim 0 or -0.05 | ngspice stops, "Parameter ... is out of bounds" | a failure |

## Parameters from the transistors: the model bench

The command bench `model` (measure/model_bench.py, listed in signoff/mote_quad.toml) runs at each
sign-off corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every parameter comes from block
runs at that corner, on the extracted mixer core and the schematics of pad_rf, lna, xfmr and bias.
Nothing is cached or taken from another bench.

1. **Operating point.** The circuit is woken from power-down as every enabled bench is
   (measure/enabled.py), and every run starts from a .nodeset of that state; a fallback to gmin or
   source stepping fails the bench.
2. **Ports.** An .ac run with the LO static gives the chip's input impedance at rfin and the ratio
   of the pin voltage to the source's available amplitude (pin_ratio) at 2.444 GHz, the cascode's
   drain current per available volt, and the IF port's differential impedance at 6 MHz, from which
   the bench's 20 kohm || 2 pF load is taken away.
3. **Block two-tone runs**, each cut at one variable, the cascode drain current, read through a
   0 V source Vcut that the bench puts between the cascode's drain and the LNA's output node
   (netlist.cut_at_cascode on a copy of the netlist), so that the tank's circulating current is
   counted once (design review R4):
   - front end: pad and LNA loaded by the transformer and mixer core with the LO static, two
     tones from the 50 ohm source, output the cut current;
   - mixer: transformer and mixer core with the LO running, driven by two tone currents into the
     cut node beside the quiet LNA, whose output network stays in place; output the differential IF.
   Tones: 2.444 and 2.448 GHz, LO 2.438 GHz. The IF tones of 6 and 10 MHz put the lower IM3
   product at the 2 MHz IF, in the channel; no second-order product of the two tones lands on it
   (those lie at 4, 12, 16 and 20 MHz), and everything repeats in 0.5 us. Levels -45 and -50 dBm a
   tone (R7); each block's IM3 slope between them is printed, for both products.
4. **Cascade.** The block gains multiply (cascade_gain_db, printed against the whole chain's gain
   from the nf estimate's transient, cascade_error_db); the intercepts add as
   1/A^2 = 1/A_front^2 + (G_front/I_mixer)^2, the worst case of two IM3 in phase. Each block's IM3
   phase against its tones (front_im3_phase_deg, mixer_im3_phase_deg: the phase of
   P_low conj(F1)^2 F2, 0 for a memoryless expanding cubic) is read at -45 dBm, and the same two
   terms added with their phases give the cascade's (cascade_im3_phase_deg), the model's im3_phase.
5. **Mapping** onto the model's pin-referred parameters: gain_db = open-circuit cascade gain over
   pin_ratio; iip3_v = cascade intercept times pin_ratio; rin and cin from the input impedance;
   rout and vcm from the IF port and the mixer run's IF common mode; if_noise from the nf
   bench's estimate at the same corner (run again inside this bench) by
   S = F 2 (G/2)^2 4 k T0 Rs, with G the open-circuit gain from the available amplitude.
6. **Large signal.** The whole chain on transistors runs the gain bench's method (one tone at
   f_LO + 10 MHz from the woken point, two IF periods, the second projected) at -30, -25 and
   -20 dBm, and at -60 dBm with the LO at 0.1 V p-p a side (a quarter of the board's 0.4 V). With
   the third order held at iip3_v and im3_phase, vlim is the least-squares fit of the model's
   describing function (measure/largesignal.py) to the three gain changes against the small-signal
   gain (vlim_fit_rms_db; vlim_fit_rms_memoryless_db is the same fit with the phase put at 0 or
   180, what a real cubic could do). lo_width is the width at which tanh(v / lo_width) of the
   board's trapezoid LO loses as much at the reduced drive as the chain did; gain_db is then set
   so that the model's gain at the nominal LO is the cascade's.
7. **The model's own runs** on the same board (50 ohm, Lg, lo_src, IF load): its conversion gain at
   the gain bench's 10 MHz test IF (model_gain_db, against chain_gain_db: gain_error_db), the same
   at -30, -25 and -20 dBm (gain_error_20dbm_db is the row model_gain_large) and at the reduced LO
   (lo_drop_error_db), its two-tone with the same tones at both levels (iip3_dbm, from the 2 MHz
   product at -45 dBm, and model_im3_slope), and its .noise (model_nf_db, against nf_estimate_db).
8. **The check no fit saw.** The whole chain and the model each take two tones of -25 dBm at IF 15
   and 20 MHz (the lower product on the 10 MHz test IF): holdout_fundamental_error_db and
   holdout_im3_error_db are the model's lines against the chain's, in dB.

Measurement choices, each from a failure recorded in docs/notes.md:
- The IF is read through a measurement probe: an ideal high-impedance second-order 100 MHz
  low-pass of v(ifp, ifn) that loads nothing; its known response is divided out. Without it the
  LO-rate ripple on the IF nodes leaked into the projections: the model's own two-tone read
  about 1 uV at 10 MHz IF, where it has no product, 83 dB below its tones, and its IM3 slope 2.68.
- The record starts 100 ns after the tones do: their onset leaves a transient that, left in the
  record, spread a floor 73 dB below the IF tones.
- Accuracy: the front end runs at a 5 ps step and reltol 1e-4, the mixer at 5 ps and 1e-5, each
  the cheapest setting that agreed with runs at half the step at tt and -50 dBm (within 0.3 dB on
  the IM3); see the comment above STEP in measure/model_bench.py for the figures.
- The extracted core's parallel fingers (188 MOS instances with identical nets, model and size)
  are merged into 18 instances with m = count and the mean junction geometry, which keeps every
  total (netlist.merge_parallel). It is exact at a corner, where no finger draws its own mismatch;
  at tt the gain bench read 23.2231 dB both ways. The same merge serves the gain, receive, nf and
  stability benches, which run at corners alone; quiescent, which runs the mismatch samples, reads
  the extraction whole.

### Results at the sign-off corners

From `signoff sim signoff/mote_quad.toml model --corner tt,ss_cold,ff_hot` on 2026-12-24 (ss_cold
again alone after the fix to its nf estimate, docs/notes.md): transistor figures on the extracted
core as drawn in common centroid with schematic pad_rf, lna, xfmr and bias; the model's figures from
model/mote_quad.va with those parameters. The sign-off run of the same code in the README repeats
the rows.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| front end: transfer to the cut current (mA/V) | 74.36 | 67.39 | 81.36 |
| front end: IIP3, lower / upper product (dBm) | -1.37 / -1.31 | -3.00 / -2.85 | -0.14 / -0.25 |
| front end: IM3 slope, lower / upper | 2.99 / 2.94 | 3.00 / 2.97 | 2.94 / 2.91 |
| front end: IM3 phase (deg) | 135.4 | 130.1 | 168.9 |
| mixer: transfer from the cut current (V/A) | 194.6 | 207.1 | 181.0 |
| mixer: intercept at the cut, lower / upper (mA) | 8.57 / 8.69 | 5.67 / 5.63 | 14.7 / 14.3 |
| mixer: IM3 slope, lower / upper | 2.91 / 2.75 | 2.98 / 2.75 | **2.49 / 3.26** |
| mixer: IM3 phase (deg) | 53.1 | 69.7 | 12.2 |
| cascade gain against the whole chain (dB) | 23.212 / 23.209 | 22.896 / 22.891 | 23.364 / 23.367 |
| cascade IIP3 (dBm) / IM3 phase (deg) | -9.50 / 63.1 | -12.07 / 76.3 | -6.13 / 23.1 |
| gain_db / iip3_v (mV) / im3_phase (deg) | 12.99 / 348 / 63.1 | 12.58 / 261 / 76.3 | 13.22 / 508 / 23.1 |
| vlim (mV), fit rms (dB), same fit with a real cubic (dB) | 323, 0.0004, 0.055 | 2597, 0.0075, 0.129 | 183, 0.017, 0.020 |
| lo_width (mV) | 79.7 | 64.6 | 102.9 |
| if_noise (nV/sqrt(Hz)) / rin (ohm) / cin (fF) / rout (ohm) / vcm (V) | 11.57 / 36.76 / 447.0 / 180.3 / 0.982 | 11.00 / 35.61 / 447.3 / 195.8 / 0.960 | 12.01 / 38.05 / 445.2 / 165.0 / 1.001 |
| whole chain: gain at -60, -30, -25, -20 dBm (dB) | 23.209, 23.244, 23.317, 23.528 | 22.891, 22.929, 23.018, 23.313 | 23.367, 23.386, 23.425, 23.512 |
| model: gain at -60, -30, -25, -20 dBm (dB) | 23.196, 23.231, 23.304, 23.514 | 22.880, 22.914, 22.995, 23.302 | 23.349, 23.380, 23.433, 23.492 |
| gain_error_db (row model_gain, at most 1) | 0.013 | 0.010 | 0.018 |
| gain_error_20dbm_db (row model_gain_large, at most 1) | 0.014 | 0.011 | 0.021 |
| gain drop at 0.1 V p-p LO a side: chain / model (dB) | -1.498 / -1.498 | -0.858 / -0.858 | -2.585 / -2.585 |
| held out, two tones of -25 dBm: fundamental / IM3, model against chain (dB) | -0.03 / +4.83 | -0.03 / +5.82 | -0.04 / -0.56 |
| held out: IM3 phase, chain / model (deg) | 36.8 / 63.0 | 50.8 / 68.3 | -3.5 / 66.4 |
| iip3_dbm (row iip3, at least -20) | -9.47 | -12.05 | -6.09 |
| model: IM3 slope | 3.00 | 3.00 | 2.97 |
| NF estimate / the model's NF (dB) | 1.951 / 1.968 | 1.825 / 1.844 | 2.130 / 2.147 |

The cascade matches the whole chain within 0.006 dB at every corner (the review asks 0.2 dB at
tt). The IM3 slopes are within 3 +- 0.3 except the mixer's at ff_hot, whose intercept is the
highest: there the products at -50 dBm lie near 90 dB below the IF tones, where the transient's
own error is of the same order (at tt, four settings of step and reltol spread the -50 dBm IM3 by
0.7 dB), and the lower and upper products move apart. The intercept is taken at -45 dBm, where the
products stand higher; the step check and the whole chain's own two-tone (below) bound it.

What the model holds and what it does not, from these runs: the conversion gain within 0.03 dB
from -60 to -20 dBm and at a quarter of the LO drive, at every corner; the held-out two-tone's
fundamentals within 0.04 dB at -25 dBm a tone. Its IM3 at -25 dBm a tone reads 4.8 and 5.8 dB
above the chain's at tt and ss_cold and 0.6 dB below at ff_hot: about 2 dB of that is the
cascade's worst-case sum of the two blocks' IM3 magnitudes (the row iip3's method, which the
model keeps), the rest the chain's own fifth order, which turns its IM3 phase by 26 degrees at tt
between -45 and -25 dBm and which one vlim fitted to single-tone gain does not take. The model's
IM3 reads high, so a system simulation with it overstates the intermodulation. At ss_cold the
chain's gain needs no limit within -20 dBm (vlim 2.6 V, far above the tones).

### Record outside CI: step check, the whole chain and the large-signal comparison

`make model_record` (benches/model_record.toml, 2026-12-24, SIGNOFF PASS, 2605 s for its rows on a
shared machine) reran the bench at the three corners with each block's higher level again at half
the step (2.5 ps), the whole chain on transistors with the same tones from -50 to -25 dBm a tone,
the model over a sweep of levels, and the bench's own comparison of the model with the whole chain
at -30, -25 and -20 dBm available (10 MHz test IF) and at a quarter of the LO drive. Every figure
below is from that run: "chain" is pad_rf, lna, xfmr and bias as schematics with the extracted core,
"model" is model/mote_quad.va with the parameters the same run fitted.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| chain gain at -60 dBm (dB) | 23.210 | 22.891 | 23.367 |
| model gain at -60 dBm (dB) | 23.196 | 22.880 | 23.349 |
| chain gain at -30 dBm (dB) | 23.245 | 22.929 | 23.386 |
| model gain at -30 dBm (dB) | 23.231 | 22.914 | 23.380 |
| chain gain at -25 dBm (dB) | 23.317 | 23.018 | 23.425 |
| model gain at -25 dBm (dB) | 23.304 | 22.995 | 23.433 |
| chain gain at -20 dBm (dB) | 23.528 | 23.313 | 23.512 |
| model gain at -20 dBm (dB) | 23.514 | 23.302 | 23.492 |
| model against chain at -20 dBm, the row model_gain_large (dB) | 0.014 | 0.011 | 0.021 |
| gain change at a quarter of the LO drive, chain (dB) | -1.498 | -0.858 | -2.585 |
| gain change at a quarter of the LO drive, model (dB) | -1.498 | -0.858 | -2.585 |
| held-out two-tone at -25 dBm a tone: model IM3 against chain (dB) | +4.83 | +5.82 | -0.56 |
| held-out two-tone: model fundamental against chain (dB) | -0.03 | -0.03 | -0.04 |
| front end: IM3 change at half the step (dB) | +0.03 | +0.06 | -0.16 |
| mixer: IM3 change at half the step (dB) | -0.05 | -0.49 | +0.99 |
| cascade IIP3 change at half the step (dB) | +0.03 | +0.22 | -0.35 |
| whole chain on transistors: IIP3 at -45 dBm (dBm) | -8.41 | -11.19 | -3.96 |
| whole chain: IM3 slope, -50 to -45 dBm | 2.82 | 2.88 | 2.44 |
| model: iip3_dbm (dBm) | -9.47 | -12.05 | -6.09 |
| fitted vlim (mV) | 323 | 2597 | 183 |
| fitted lo_width (mV) | 79.7 | 64.6 | 102.9 |

The model follows the chain's expansion from -30 to -20 dBm within 0.03 dB and its loss at a
quarter of the LO within 0.001 dB at every corner. The held-out IM3 at -25 dBm a tone reads up to
5.8 dB high: the cascade adds the blocks' IM3 at their worst-case phase, and the chain's own fifth
order, which the model does not hold, is not small there. The step moves the cascade's IIP3 by at
most 0.35 dB, against a margin of 8 dB to the row's -20 dBm. The whole chain's IIP3 reads 0.9 to
2.1 dB above the model's.
