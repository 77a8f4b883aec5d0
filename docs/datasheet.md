# mote-quad datasheet

mote-quad is a 2.4 GHz low-IF receiver front end for the radio of a duty-cycled IEEE 802.15.4
sensor node, in IHP SG13G2. A cascode LNA drives the mixer through a 4:2 transformer, so the RF
current reaches the switches without a second transconductor. The mixer input is a common-gate MOS
pair whose gates follow the opposite source through cross-coupled capacitors, which doubles its
transconductance. The switching quad is npn13G2, whose flicker corner lies far below the 1 to 3 MHz
channel. A CML buffer drives the quad's bases through coupling capacitors, and a bias generator
with a timed fast-settle path wakes the chain from power-down in under half a microsecond at the
sign-off corners.

```
 50 ohm --[Lg 9.5 nH, board]--+-- pad_rf --- lna ---+--- xfmr 4:2 ---+ sp sn
                                                    |  (primary to   |
                                                    |   vdd_lna)     |        ifp, ifn
 lop, lon --------------------------------------+   |     mixer_core: CG pair + boost caps,
                                                +-------> npn quad, RL under a header, CML LO buffer
 iref (10 uA), en --- bias: PTAT core, vbq replica, CG replica loop, enable timer
                      -> ib_lna, vg_cg, vbq, ib_lo, en_mix
```

## Features

The figures in this list come from the sign-off run of 2026-12-24 in the README, on the schematic
blocks around the extracted mixer core, except those marked tt, which come from the `make
datasheet` run below.

- 2.400 to 2.4835 GHz, single-ended 50 ohm input through an off-chip 9.5 nH gate inductor
- Conversion gain of 22.9 to 23.4 dB over the three sign-off corners, flat within 0.1 dB across the
  band at tt
- DSB noise figure estimate of 1.8 to 2.1 dB at 1 MHz IF, flat from 0.5 to 5 MHz at tt
- S11 below -18 dB across the band at every sign-off corner
- Two-tone IIP3 at 2 MHz IF of -12.0 dBm or better (-9.5 dBm at tt) from the Verilog-A model,
  whose parameters come from block runs on transistors at each corner and whose conversion gain
  agrees with the transistors within 0.03 dB from -60 to -20 dBm available
- 7.7 mW from 1.2 V with the LO running
- Wake-up from power-down to every branch current within 1 % in at most 0.46 us at the sign-off
  corners
- Power-down current of at most 1.5 uA at 85 C
- Separate supply pins for the LNA, the mixer, the LO buffer and the bias
- Mixer core drawn and extracted, 18786 um2

## Pins

| Pin | Type | Description |
|---|---|---|
| rfin | RF input | Single-ended RF input. Bond wire (1 nH), pad and the kit's ESD diodes to vdd_lna and vss, on-chip DC block. Drive it from 50 ohm through the off-chip 9.5 nH gate inductor. |
| lop, lon | LO input | Differential LO, 2 MHz below the channel. AC-coupled on chip through 1 pF into 5 kohm of gate bias. |
| ifp, ifn | IF output | Differential IF from the 180 ohm quad loads. Sits near 1.0 V at tt. Drives 20 kohm and 2 pF per side to vss. |
| iref | bias input | 10 uA reference current into the chip. The pin sits near 0.70 V at tt, enabled or not. |
| en | digital input | Enable, CMOS level referred to vdd_bias. High is active, low powers every branch down. |
| vdd_lna | supply | LNA and the transformer's primary, 2.6 mA at tt |
| vdd_mix | supply | CG pair, quad and IF loads through the header switch, 2.0 mA at tt |
| vdd_lo | supply | CML LO buffer, 1.3 mA at tt |
| vdd_bias | supply | Bias generator and enable logic, 0.3 mA at tt |
| vss | ground | Common ground of every block |

The supply currents are the enabled operating point of the wake-up bench with the LO static, in
the `make datasheet` run below.

## Absolute limits and operating conditions

The operating range is the specification's. No stress beyond it was simulated, so no absolute
maximum ratings are given beyond the range itself. Every supply pin must stay at or below 1.26 V,
which keeps every npn13G2 below breakdown.

| Condition | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| supply, each of vdd_lna, vdd_mix, vdd_lo, vdd_bias | 1.14 | 1.2 | 1.26 | V | each pin through its own bond (1 nH, 0.5 ohm in the benches) |
| temperature | -20 | 27 | 85 | C | |
| RF input frequency | 2400 | | 2483.5 | MHz | |
| LO frequency | 2398 | | 2481.5 | MHz | channel less 2 MHz |
| LO drive, per side | | 0.4 | | V p-p | square with 40 ps edges from 50 ohm per side |
| reference current into iref | | 10 | | uA | source of 10 Mohm and 2 pF in the benches |
| IF load, per side to vss | | 20 kohm and 2 pF | | | |
| off-chip gate inductor Lg | | 9.5 | | nH | Q of 30 at 2.44 GHz |

## Results

The results table gives each row of the specification at the three sign-off corners: tt (tt,
1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, resistors, capacitors and HBTs wcs) and ff_hot (ff,
1.26 V, 85 C, bcs). "schematic blocks, extracted core" means pad_rf, lna, xfmr and bias simulated
as their schematics around the extraction of the drawn mixer core. "model" means the Verilog-A
model. The table is written by measure/datasheet_table.py from a run's report.json and
spec/values.csv (`make datasheet_table RUN=build/signoff/mote_quad DATE=... COMMAND=...`).

The table below comes from the sign-off run in .ci/run on a clean clone on 2026-12-24 (`signoff
run signoff/mote_quad.toml`, last line SIGNOFF PASS). The power-down row runs at 85 C at each
corner; the mismatch rows take 20 fixed-seed samples at tt. The curves below come from other runs,
each named under its figure.

<!-- results table: written by measure/datasheet_table.py, do not edit by hand -->

| Row | Limit | tt | ss_cold | ff_hot | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| receive after wake-up, 2 MHz IF, typical | 20 to 26 | 23.14 | n/a | n/a | dB | schematic blocks, extracted core | met |
| receive after wake-up, 2 MHz IF | 20 to 26 | 23.14 | 22.82 | 23.3 | dB | schematic blocks, extracted core | met |
| conversion voltage gain, RF input to differential IF, two periods of a 10 MHz test IF | 20 to 26 | 23.21 | 22.89 | 23.37 | dB | schematic blocks, extracted core | met |
| DSB noise figure estimate at 1 MHz IF | at most 8 | 1.951 | 1.825 | 2.13 | dB | schematic blocks, extracted core | met |
| input reflection, worst over 2.400 to 2.4835 GHz | at most -10 | -18.8 | -18.01 | -19.53 | dB | schematic blocks, extracted core | met |
| two-tone IIP3 at 2 MHz IF, model cascade of block two-tone runs | at least -20 | -9.475 | -12.05 | -6.095 | dBm | model | met |
| model conversion gain against the transistors, magnitude of the difference | at most 1 | 0.01334 | 0.01032 | 0.01784 | dB | model | met |
| enable to every branch current within 1% of final, LO static | at most 1 | 0.4321 | 0.4561 | 0.4105 | us | schematic blocks, extracted core | met |
| active power, LO running | at most 10 | 7.723 | n/a | n/a | mW | schematic blocks, extracted core | met |
| supply current with enable low and the reference off, 85 C | at most 5 | 0.2764 | 0.03533 | 1.499 | uA | schematic blocks, extracted core | met |
| quad base bias, highest mean base voltage | at most 1.05 | 0.9705 | 0.9843 | 0.9518 | V | schematic blocks, extracted core | met |
| largest base-collector forward bias of any quad transistor, LO running | at most 0.3 | n/a | 0.136 | n/a | V | schematic blocks, extracted core | met |
| ring-down 20 ns after a current kick into the LNA load and the mixer input, LO static | at most -40 | -116.4 | -112.2 | -106.2 | dB | schematic blocks, extracted core | met |
| phase margin of the bias feedback loops (vg_cg replica loop, vbq shunt loop), the smaller, from a loop-breaking AC run | at least 45 | 91.2 | 91.12 | 92.11 | deg | schematic blocks, extracted core | met |
| DSB noise figure estimate at 1 MHz IF | at most 6.5 (stretch) | 1.951 | 1.825 | 2.13 | dB | schematic blocks, extracted core | met (stretch) |
| two-tone IIP3 at 2 MHz IF, model cascade of block two-tone runs | at least -16 (stretch) | -9.475 | -12.05 | -6.095 | dBm | model | met (stretch) |
| untrimmed IF DC offset, sigma of 20 mismatch samples | no limit (stretch) | 1.851 (sigma of 20 samples) | n/a | n/a | mV | schematic blocks, extracted core | measured (stretch) |
| LO leakage to the RF input, worst of 20 mismatch samples | no limit (stretch) | -126.5 to -100.4 (20 samples) | n/a | n/a | dBm | schematic blocks, extracted core | measured (stretch) |

Run: `signoff run signoff/mote_quad.toml (in .ci/run on a clean clone)` on 2026-12-24, configuration mote_quad, verdict PASS. n/a marks a corner at which the specification does not set the row.

<!-- end of results table -->

## Gain reference plane

The conversion gain is the differential IF amplitude over the available amplitude of the 50 ohm
source (half its EMF), at the board side of Lg. S11, the IIP3 in dBm and the noise figure refer to
the same plane. The gain benches also print gain_pad_db, the IF amplitude over the RF voltage at
the on-chip pad node. It reads about 11 dB lower (12.0 to 12.2 dB across the band at tt), because
the series input network's Q lifts the pad voltage above the source's available amplitude.

## Curves

Every curve below comes from `make datasheet` on 2026-12-24 (`signoff run benches/datasheet.toml
-j 1`, then measure/datasheet_plots.py), at tt, with pad_rf, lna, xfmr and bias as their schematics
around the extracted mixer core as drawn now (common-centroid quad). In that run the receive bench,
which draws no curve, ran out of its 30 minute time-out on a machine loaded by other simulations,
so the run ended SIGNOFF FAIL; every bench that draws a curve below gave its figures. Each bench takes its operating point as the sign-off benches do,
by waking its own circuit from the power-down point.

### Conversion gain over the band

![conversion gain over the band](img/gain_band.png)

Each channel is run with the LO 2 MHz below it and a tone at the LO plus the 10 MHz test IF, by the
gain bench's method: two IF periods from the operating point, the second projected. The gain is
23.15 to 23.23 dB over the five channels and falls by 0.09 dB from 2405 to 2480 MHz. At 2440 MHz the
curve is the gain bench itself (23.21 dB). gain_pad_db rises from 12.0 to 12.2 dB across the band.

### Input reflection and the S1P file

![S11 over frequency](img/s11.png)

S11 is swept from 1.5 to 3.5 GHz in 10 MHz steps by an .ac run of the s11 bench's circuit, with
the 50 ohm port at the board side of Lg. At tt it is at most -18.8 dB across the band, reaches
-20.8 dB at 2.45 GHz and stays below -10 dB from 2.25 to 2.70 GHz.

The input at tt is also given as a Touchstone file, [mote_quad_tt.s1p](mote_quad_tt.s1p), at the
same plane, Lg included. measure/datasheet_plots.py writes it with scikit-rf from this sweep and
names itself and the run in the file's comment lines.

### Noise figure estimate over IF

![noise figure estimate over IF](img/nf_if.png)

The noise figure is an estimate from .noise, by the nf bench's method at each IF (0.5, 1, 2, 3 and
5 MHz). ngspice has no periodic noise analysis. The RF path's noise is taken at the RF sidebands
and at those of the third and fifth LO harmonics with the quad frozen on, each band read as the
current into a shorted IF (the band's noise voltage over the IF impedance at that sideband, which a
test current at each sideband measures), so that the 2 pF load does not weight the harmonic bands
low. The quad, loads and LO
buffer are taken at the IF output with the quad frozen at 32 LO phases, weighted by dwell time.
The estimate leaves out the LO buffer's noise near the LO harmonics, which the quad converts during
its crossings; the design review bounded that at about +0.05 dB by its own runs
(doc/design_review.rst), which were not rerun here. The CG pair's own low-frequency noise is left out too,
as commutation moves it away from the IF. The estimate moves from 1.98 dB at 0.5 MHz to 1.93 dB at
5 MHz (1.95 dB at 1 MHz, as the sign-off row at tt), so the flicker noise of the quad, loads and LO buffer adds little even at 0.5 MHz. The
conversion gain in the IF term is the 10 MHz test IF's gain at every IF.

### Wake-up

![supply currents after the enable step](img/wakeup.png)

The enable steps at t = 0 from power-down with the LO static and iref running. Each supply pin's
current is plotted against time, with its own 1 % settle time marked. The dashed line is the wake-up
row's figure, the last time any of the 63 judged branches (the four supply pins and every device
of the bias block) lies outside 1 % of its enabled value. At tt it is 0.43 us, set by the bias
block, whose pin settles last (0.42 us) just after the timer releases the fast-settle switches at
0.40 us. The LNA, mixer and LO pins settle by 0.23 us. At the enable edge vdd_mix draws a spike
of 6.6 mA for about a nanosecond as the header switch turns on. The plot clips it and names its
peak.

The wake-up time was run at these corners only:

- 0.41 to 0.46 us at tt, ss_cold and ff_hot, in the sign-off run of 2026-12-24
- 0.31 to 0.60 us at the five crossings of docs/crossings.md, slowest at ff with wcs passives,
  1.26 V and 85 C, where the timer itself runs 0.575 us

### Layout

![mixer_core layout](img/mixer_core_layout.png)

The mixer core covers 18786 um2 (mixer_core.area_um2 in the run of `signoff run
signoff/mixer_core.toml` of 2026-12-24, in the README). `make layout_png` draws the picture from
the layout script's GDS. The other blocks are not drawn.

## Linearity and the model

<!-- linearity: two-tone output and IM3 against input power, from the model and the transistors -->

![two-tone output and IM3](img/twotone.png)

Two equal tones at 2.444 and 2.448 GHz with the LO at 2.438 GHz: IF tones at 6 and 10 MHz, whose
lower IM3 product falls in the channel at the 2 MHz IF. The line is the Verilog-A model
(model/mote_quad.va) with the parameters that the model bench took from block runs on transistors
at tt, drawn solid only over the levels where the bench compared it with the whole chain (up to
-25 dBm a tone); the points are the whole chain on transistors (schematic blocks, extracted core)
with the same tones from -50 to -25 dBm a tone. Run: `make model_record`, 2026-12-24
(benches/model_record.toml, SIGNOFF PASS).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IIP3 of the model, the row iip3 (dBm) | -9.47 | -12.05 | -6.09 |
| IIP3 of the whole chain on transistors at -45 dBm (dBm) | -8.41 | -11.19 | -3.96 |
| IM3 slope of the whole chain, -50 to -45 dBm | 2.82 | 2.88 | 2.44 |
| the cascade's IIP3 moved by halving the step (dB) | +0.03 | +0.22 | -0.35 |
| model's conversion gain against the transistors at -60 dBm (dB) | 0.013 | 0.010 | 0.018 |
| the same at -20 dBm available, the row model_gain_large (dB) | 0.014 | 0.011 | 0.021 |
| whole chain's gain at -20 dBm available (dB) | 23.53 | 23.31 | 23.51 |
| model's IM3 against the chain at -25 dBm a tone, held out of every fit (dB) | +4.83 | +5.82 | -0.56 |

The model's IIP3, from the worst-case cascade of the two blocks, lies 0.9 to 2.1 dB below the whole
chain's own two-tone, so the row is the conservative figure. The chain expands slightly up to
-20 dBm (gain +0.15 to +0.42 dB against -60 dBm), and the model follows it within 0.03 dB; its
IM3 near -25 dBm a tone reads up to 5.8 dB high. Neither was compared above -20 dBm; at
-20 dBm the quad's base-collector junction already reaches 0.52 V forward at ss_cold
(docs/overload.md). At ff_hot the
chain's products at -50 dBm come near the transient's own error (slope 2.44), as the mixer block's
do (docs/model.md). The gain is referred to the available amplitude of the 50 ohm source; the IF
amplitude is differential, into 20 kohm and 2 pF per side.

## Quadrature variant (mote_quad_iq)

The variant puts a second mixer core on the same secondary and drives both from an on-chip
divide-by-2 of a differential 2 f_LO input; its pins are those of mote_quad with lo2p lo2n (2 f_LO,
0.4 V p-p a side, AC-coupled on chip) in place of lop lon, and two IF outputs, ifip ifin (I) and
ifqp ifqn (Q), each into 20 kohm and 2 pF per side.

Quadrature sense: the divider's master drives the I core and its slave the Q core, so Q's LO lags
I's by 90 deg. For a channel above the LO (f_RF = f_LO + f_IF) the Q path's IF then leads the I
path's by 90 deg; for its image below the LO it lags. The combination that keeps the channel is
I + (Q delayed by a quarter IF period), as phasors P_I - j P_Q, and it cancels the image. With a
gain ratio g = A_Q/A_I and a phase error e (phase of Q less phase of I less 90 deg, channel
above the LO), the image rejection of that ideal combination is
IRR = (1 + 2 g cos e + g^2)/(1 - 2 g cos e + g^2). The divider's start state flips I and Q
together, which changes neither.

```
 rfin -- pad_rf -- lna -- xfmr --+-- sp sn --+-- mixer_core I -- ifip ifin
                                             +-- mixer_core Q -- ifqp ifqn
 lo2p lo2n (2 f_LO) -- lo_div -- 0 deg (master) to I, 90 deg behind (slave) to Q
 iref, en -- bias_iq: CG replica at half current, two LO references, divider reference
```

| Pin | Type | Description |
|---|---|---|
| rfin | RF input | as mote_quad's; both cores' CG pairs share the one secondary |
| lo2p, lo2n | LO input | Differential 2 f_LO, 4.796 to 4.963 GHz, 0.4 V p-p a side nominal from 50 ohm a side; divides from 0.2 V p-p a side at every corner in the variant (down to 0.12 V in the block deck at each corner). AC-coupled on chip through 1 pF. With no clock the divider sits still, its outputs balanced. |
| ifip, ifin | IF output | I path, from the I core's quad loads; drives 20 kohm and 2 pF per side |
| ifqp, ifqn | IF output | Q path, as I |
| iref, en | bias, digital | as mote_quad's |
| vdd_lna | supply | LNA and the primary, 3.07 mW at tt (2.56 mA) |
| vdd_mix | supply | both cores' CG pairs, quads and loads with the bench IF loads, 2.85 mW at tt (2.38 mA) |
| vdd_lo | supply | both cores' LO buffers and the divider, 5.78 mW at tt (4.82 mA); the divider draws its 2.1 mA whenever it is enabled |
| vdd_bias | supply | bias_iq and the enable logic, 0.38 mW at tt (0.32 mA) |
| vss | ground | common ground |

The supply figures are the iq bench's at tt with the 2 f_LO running (mean over the second IF
period), from `signoff run signoff/mote_quad_iq.toml` in the clean-clone .ci/run of 2026-12-25 at
commit 8ecbdc6 (SIGNOFF PASS; the run at 687f9c1 gave the same figures): 12.08 mW in all.

| Figure | tt | ss_cold | ff_hot | Limit (the project's own) |
|---|---|---|---|---|
| gain of each path, 10 MHz test IF (dB) | 18.10 | 17.75 | 18.22 | 14 to 21 |
| gain error, magnitude (dB) | 0.0006 | 0.0016 | 0.0001 | at most 0.2 |
| phase error, magnitude (deg) | 0.0009 | 0.0093 | 0.0061 | at most 2.0 |
| image rejection of the ideal combination (dB) | 88.5 | 78.1 | 85.4 | at least 33 |
| the same, 2 f_LO at half amplitude (dB) | 81.5 | 74.5 | 84.3 | at least 33 |
| the same, worst of 20 mismatch samples at tt, 50 MHz test IF (dB) | 36.2 | | | at least 33 |
| divider swing at the cores' LO pins (V p-p a side) | 0.408 | 0.368 | 0.402 | at least 0.3 |
| divider outputs and IFs with the 2 f_LO static (mV p-p) | 0.00002 | 0.0001 | 0.00002 | at most 1 |
| active power (mW) | 12.08 | | | at most 14 |
| wake-up, 2 f_LO static (us) | 0.432 | 0.547 | 0.411 | at most 1 |
| power-down at 85 C (uA) | 0.82 | 0.12 | 3.95 | at most 5 |
| S11, worst in band (dB) | -18.9 | -18.0 | -19.5 | at most -10 |
| DSB NF estimate of each path at 1 MHz (dB) | 2.69 | 2.54 | 2.94 | at most 8 |
| bias loops, smaller phase margin (deg) | 93.3 | 93.4 | 93.7 | at least 45 |

All from that run, with the extracted cores and the other blocks as schematics. The corners'
gain and phase errors come from a symmetric schematic and identical cores, so they show the
divider's own quadrature only; the mismatch samples show the spread of a real die, and docs/iq.md
records the 10 MHz samples, the image measured with two tones and the variant receiving from
enable (`make iq_record`). The worst sample was judged in CI in that run; since then the
sweep runs as `make iq_samples`. The DSB estimate is each path's alone; the noise of the
combined paths waits for the polyphase IF stage, which is not built.

## Not characterised

- Overload beyond the record in docs/overload.md (ss_cold, -30 and -20 dBm in band, one tone):
  at -20 dBm, the 802.15.4 maximum, the quad's base-collector junction is forward-biased by
  0.52 V, past the 0.3 V that the specification states with no RF (R10 in doc/design_review.rst). Other
  corners, levels between and out-of-band blockers have not been simulated.
- The curves at ss_cold and ff_hot. The curves are at tt only, and the other corners appear in
  the results table as single figures.
- Image rejection of mote_quad itself, which has one path; the variant above and its polyphase IF stage (not built) hold it
- Supply rejection, ESD robustness beyond the kit diodes at rfin, and the other pins' ESD
- The LNA, transformer and bias layouts. Those blocks are schematics with estimated wire loads,
  and every coil and the transformer are lumped models with Q of 8, not field-solved.
