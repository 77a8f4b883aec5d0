# The Verilog-A model

model/mote_quad.va is a behavioural model of the whole front end, from the RF pad to the
differential IF: one compressive nonlinearity, one switching function and a Thevenin IF port.
`make model` compiles it with OpenVAF into build/model/mote_quad.osdi (`openvaf --target_cpu
generic model/mote_quad.va -o build/model/mote_quad.osdi`); `make test` builds it first. No .osdi
is committed.

In ngspice the .osdi is loaded with `osdi build/model/mote_quad.osdi` in .spiceinit (or
`pre_osdi` in a .control block), and an instance line starts with N:

```
N1 rfin lop lon ifp ifn vss mq
.model mq mote_quad gain_db=23.5 iip3_v=0.1 if_noise=20n rin=50 cin=1p rout=180 vcm=1
```

## Ports and parameters

Ports, in order: rfin, lop, lon, ifp, ifn, vss. The model has no supply or enable pins.

| parameter | meaning | unit | default | range |
|---|---|---|---|---|
| gain_db | conversion voltage gain, RF amplitude of v(rfin, vss) to the differential open-circuit IF amplitude v(ifp, ifn) | dB | 23.5 | any |
| iip3_v | input third-order intercept, peak amplitude per tone of v(rfin, vss) | V | 0.1 | (0, inf) |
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
- x = V(rfin, vss); y = (iip3_v/2) tanh(2 x / iip3_v). Its series x - (4/3) x^3 / iip3_v^2 puts
  the two-tone input intercept, where the fundamental and IM3 amplitudes meet, at iip3_v per tone.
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
no corner); all 25 tests passed.

| test | condition | result | expected |
|---|---|---|---|
| conversion gain | 1 mV tone at 2.440 GHz, IF open, one 2 MHz period after 5 ns, gain_db 20 | 19.9939 dB | 19.9939 dB: 20 less 0.0052 dB for the LO edges through the tanh and 0.0009 dB of compression |
| gain step | gain_db 26 against 20 | 6.0000 dB | 6 dB |
| LO width | lo_width 0.2 against 0.05 | -0.375 dB | -0.375 dB, from the LO waveform through the tanh |
| two-tone intercept | tones 25 dB below iip3_v, 2.440 and 2.441 GHz, IM3 at 1 and 4 MHz | +0.049 dB (iip3_v 0.1 V), +0.054 dB (0.04 V) | +0.050 dB from the tanh's fifth order; the tests hold 0.5 dB |
| lines | fundamentals and IM3 against the equation's own lines | within 0.05 dB | |
| IM3 slope | 25 and 30 dB below iip3_v = 0.1 V | 2.977 both sides | 2.977 from the equation; the tests hold 3 within 0.1 |
| RF port | .ac at 2.44 GHz, rin 40 ohm, cin 1.2 pF | 40.0000 - 54.3562j ohm | rin + 1/(j w cin) |
| IF port | rout to vss on each side; LO pins swapped | half the open IF; the IF inverted | 0.5; -1 |
| common mode | operating point | vcm, and vcm/2 with rout to vss on each side | |
| noise | .noise at v(ifp, ifn), IF open, 1 kHz to 100 MHz | 20 nV/sqrt(Hz) at rout 180 ohm, 7 nV/sqrt(Hz) at 1 kohm, flat | if_noise |
| range | rout 0 or -180, iip3_v 0 or -0.1, lo_width 0, cin -1p, if_noise -1n | ngspice stops, "Parameter ... is out of bounds" | a failure |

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
   1/A^2 = 1/A_front^2 + (G_front/I_mixer)^2, the worst case of two IM3 in phase.
5. **Mapping** onto the model's pin-referred parameters: gain_db = open-circuit cascade gain over
   pin_ratio; iip3_v = cascade intercept times pin_ratio; rin and cin from the input impedance;
   rout and vcm from the IF port and the mixer run's IF common mode; if_noise from the nf
   bench's estimate at the same corner (run again inside this bench) by
   S = F 2 (G/2)^2 4 k T0 Rs, with G the open-circuit gain from the available amplitude.
6. **The model's own runs** on the same board (50 ohm, Lg, lo_src, IF load): its conversion gain at
   the gain bench's 10 MHz test IF (model_gain_db, against chain_gain_db: gain_error_db), its
   two-tone with the same tones at both levels (iip3_dbm, from the 2 MHz product at -45 dBm, and
   model_im3_slope), and its .noise (model_nf_db, against nf_estimate_db).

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

From the model bench in `.ci/run` on a clean clone, 2026-12-24 (`signoff run
signoff/mote_quad.toml`): transistor figures on the extracted core with schematic pad_rf, lna,
xfmr and bias; the model's figures from model/mote_quad.va with those parameters.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| front end: transfer to the cut current (mA/V) | 74.37 | 67.39 | 81.36 |
| front end: IIP3, lower / upper product (dBm) | -1.37 / -1.30 | -3.00 / -2.85 | -0.13 / -0.23 |
| front end: IM3 slope, lower / upper | 2.99 / 2.96 | 3.00 / 2.98 | 2.96 / 2.95 |
| mixer: transfer from the cut current (V/A) | 194.9 | 207.5 | 181.4 |
| mixer: intercept at the cut, lower / upper (mA) | 8.59 / 8.79 | 5.71 / 5.70 | 14.8 / 14.7 |
| mixer: IM3 slope, lower / upper | 2.87 / 2.83 | 2.93 / 2.75 | **2.57 / 3.42** |
| cascade gain against the whole chain (dB) | 23.225 / 23.223 | 22.911 / 22.905 | 23.379 / 23.382 |
| cascade IIP3 (dBm) | -9.48 | -12.02 | -6.07 |
| gain_db / iip3_v (mV) / if_noise (nV/sqrt(Hz)) | 12.99 / 348 / 11.54 | 12.59 / 263 / 10.98 | 13.20 / 511 / 11.98 |
| rin (ohm) / cin (fF) / rout (ohm) / vcm (V) | 36.75 / 447.0 / 180.3 / 0.982 | 35.61 / 447.3 / 195.8 / 0.959 | 38.05 / 445.2 / 165.0 / 1.000 |
| model: conversion gain at 10 MHz IF (dB) | 23.205 | 22.889 | 23.359 |
| gain_error_db (row model_gain, at most 1) | 0.019 | 0.015 | 0.023 |
| iip3_dbm (row iip3, at least -20) | -9.47 | -12.00 | -6.06 |
| model: IM3 slope | 3.00 | 3.00 | 3.02 |
| NF estimate / the model's NF (dB) | 1.914 / 1.937 | 1.793 / 1.817 | 2.092 / 2.114 |

The cascade matches the whole chain within 0.006 dB at every corner (the review asks 0.2 dB at
tt). The IM3 slopes are within 3 +- 0.3 except the mixer's at ff_hot, whose intercept is the
highest: there the products at -50 dBm lie near 90 dB below the IF tones, where the transient's
own error is of the same order (at tt, four settings of step and reltol spread the -50 dBm IM3 by
0.7 dB), and the lower and upper products move apart. The intercept is taken at -45 dBm, where the
products stand higher; the step check and the whole chain's own two-tone (below) bound it.

### Record outside CI: step check and the whole chain

`make model_record` (benches/model_record.toml, 2026-12-24, SIGNOFF PASS) reran the bench at the
three corners with each block's higher level again at half the step (2.5 ps), the whole chain on
transistors with the same tones at -45 and -50 dBm, and the model over a sweep of levels.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| front end: IM3 change at half the step (dB) | +0.03 | +0.06 | +0.04 |
| mixer: IM3 change at half the step (dB) | -0.06 | -0.54 | +0.97 |
| cascade IIP3 change at half the step (dB) | +0.03 | +0.24 | -0.36 |
| whole chain on transistors: IIP3 at -45 dBm (dBm) | -8.37 | -11.06 | -3.64 |
| whole chain: IM3 slope, -50 to -45 dBm | 2.93 | 2.89 | 2.42 |
| model: iip3_dbm (dBm) | -9.47 | -12.00 | -6.06 |

The step moves the cascade's IIP3 by at most 0.36 dB, against a margin of 8 dB to the row's
-20 dBm. The whole chain reads 1.0 to 2.4 dB above the model, which adds the blocks' IM3 in phase.
