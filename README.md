# mote-quad

mote-quad is a 2.4 GHz low-IF receiver front end for the radio of a duty-cycled IEEE 802.15.4 sensor
node, in IHP SG13G2. A cascode LNA drives the mixer through a 4:2 transformer, so the RF current
reaches the switches without a second transconductor. The mixer input is a common-gate MOS pair
whose gates are driven by cross-coupled capacitors from the opposite source, which doubles its
transconductance. The switching quad is npn13G2, whose flicker corner lies far below the 1 to 3 MHz
channel. A CML buffer drives the quad's bases through coupling capacitors, and a bias generator
with a timed fast-settle path wakes the whole chain within 0.46 us at the three sign-off corners
(wakeup bench of the sign-off run below) and within 0.60 us at ff with wcs passives, 1.26 V and
85 C (crossings run on the schematic, docs/crossings.md).

```
 50 ohm --[Lg 9.5 nH, board]--+-- pad_rf --- lna ---+--- xfmr 4:2 ---+ sp sn
                                                    |  (primary to   |
                                                    |   vdd_lna)     |        ifp, ifn
 lop, lon --------------------------------------+   |     mixer_core: CG pair + boost caps,
                                                +-------> npn quad, RL under a header, CML LO buffer
 iref (10 uA), en --- bias: PTAT core, vbq replica, CG replica loop, enable timer
                      -> ib_lna, vg_cg, vbq, ib_lo, en_mix
```

| block | file | what it holds |
|---|---|---|
| mote_quad | ip/mote_quad.sp | the top: rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias vss |
| pad_rf | ip/pad_rf.sp | bond wire, pad capacitance with substrate loss, kit ESD diodes |
| lna | ip/lna.sp | inductively degenerated cascode, 2.5 mA, gate bias from a replica fed by ib_lna |
| xfmr | ip/xfmr.sp | lumped 4:2 transformer, Q 8 on both windings, k 0.75, centre-tapped secondary |
| mixer_core | ip/mixer_core.sp | CG pair (1 mA a side), boost capacitors, npn13G2 quad, 180 ohm loads, PMOS header, CML LO buffer |
| bias | ip/bias.sp | 10 uA reference mirrors, PTAT/R currents, vbq = VBE + PTAT offset, CG replica loop, enable timer |

The coils and the transformer are the project's lumped models, since the kit has no inductor model.

## Results

From `signoff run signoff/mote_quad.toml` in .ci/run on a clean clone with an empty HOME on
2026-12-24 (spec/table.md of that run; its last line read SIGNOFF PASS). The mixer core in every bench
is the extraction of its drawn layout (Magic, capacitance only); pad_rf, lna, xfmr and bias are their
schematics, which is why signoff writes "on the schematic" in the status column. The rows iip3,
model_gain and the last row (model_gain_large, the project's own) come from the model bench: iip3 is
the two-tone of the Verilog-A model (model/mote_quad.va) whose parameters the bench takes from block
two-tone runs on transistors at the same corner, model_gain compares that model's conversion gain
with the whole chain on transistors at -60 dBm, and model_gain_large does so at -20 dBm available.
The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C,
resistors, capacitors and HBTs wcs) and ff_hot (ff, 1.26 V, 85 C, bcs). The power-down row runs at
85 C at each corner. Mismatch rows take 20 fixed-seed samples at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| receive after wake-up, 2 MHz IF, typical | at least 20, at most 26 | 23.143 | dB | tt | 23.143 | 23.143 | met on the schematic |
| receive after wake-up, 2 MHz IF | at least 20, at most 26 | 23.302 | dB | ff_hot | 22.82 | 23.302 | met on the schematic |
| conversion voltage gain, RF input to differential IF, two periods of a 10 MHz test IF | at least 20, at most 26 | 23.367 | dB | ff_hot | 22.891 | 23.367 | met on the schematic |
| DSB noise figure estimate at 1 MHz IF | at most 8 | 2.1298 | dB | ff_hot | 1.8247 | 2.1298 | met on the schematic |
| input reflection, worst over 2.400 to 2.4835 GHz | at most -10 | -18.014 | dB | ss_cold | -19.527 | -18.014 | met on the schematic |
| two-tone IIP3 at 2 MHz IF, model cascade of block two-tone runs | at least -20 | -12.053 | dBm | ss_cold | -12.053 | -6.0949 | met on the schematic |
| model conversion gain against the transistors, magnitude of the difference | at most 1 | 0.01784 | dB | ff_hot | 0.010319 | 0.01784 | met on the schematic |
| enable to every branch current within 1% of final, LO static | at most 1 | 0.45606 | us | ss_cold | 0.41051 | 0.45606 | met on the schematic |
| active power, LO running | at most 10 | 7.7234 | mW | tt | 7.7234 | 7.7234 | met on the schematic |
| supply current with enable low and the reference off, 85 C | at most 5 | 1.4987 | uA | ff_hot temp=85 | 0.035335 | 1.4987 | met on the schematic |
| quad base bias, highest mean base voltage | at most 1.05 | 0.98431 | V | ss_cold | 0.95185 | 0.98431 | met on the schematic |
| largest base-collector forward bias of any quad transistor, LO running | at most 0.3 | 0.136 | V | ss_cold | 0.136 | 0.136 | met on the schematic |
| ring-down 20 ns after a current kick into the LNA load and the mixer input, LO static | at most -40 | -106.18 | dB | ff_hot | -116.4 | -106.18 | met on the schematic |
| phase margin of the bias feedback loops (vg_cg replica loop, vbq shunt loop), the smaller, from a loop-breaking AC run | at least 45 | 91.124 | deg | ss_cold | 91.124 | 92.11 | met on the schematic |
| nf_stretch | at most 6.5 | 2.1298 | dB | ff_hot | 1.8247 | 2.1298 | met on the schematic (stretch) |
| iip3_stretch | at least -16 | -12.053 | dBm | ss_cold | -12.053 | -6.0949 | met on the schematic (stretch) |
| untrimmed IF DC offset, sigma of 20 mismatch samples | no limit | 1.8513 | mV | tt, sigma of 20 samples | 1.8513 | 1.8513 | measured on the schematic (stretch) |
| LO leakage to the RF input, worst of 20 mismatch samples | no limit | -105.31 | dBm | tt sample 1 | -126.45 | -100.43 | measured on the schematic (stretch) |
| model conversion gain against the transistors at -20 dBm available, 10 MHz test IF, magnitude of the difference | at most 1 | 0.020727 | dB | ff_hot | 0.010964 | 0.020727 | met on the schematic |

The noise figure is an estimate from .noise, as ngspice has no periodic noise analysis. It leaves out
the LO buffer's noise near the LO harmonics, which the quad converts during its crossings; the
design review bounded that at about +0.05 dB by its own runs (doc/design_review.rst), which were
not rerun here. docs/model.md gives the model's equations, how the bench takes its parameters
(the block runs cut at the cascode drain current, the cascade, the mapping) and every figure of the
bench at the three corners; the IM3 slopes read within 3 +- 0.3 except the mixer block's at ff_hot
(2.57 and 3.42), where its products at -50 dBm lie near the transient's own error. Four planted faults are caught in that
clean-clone run: in mote_quad the IF-load header's polarity (vbc), the folding PMOS of the CG replica
loop drawn long (bias_loops) and the CG replica's current source typed 40u for 140u (iip3), and in
mixer_core the left base coupling capacitor drawn onto the wrong base line (lvs). The model's third
order is complex: its in-phase part takes the transistors' sign and size, and its quadrature part,
a term in d(x^3)/dt, takes the phase of the cascade's IM3 (docs/model.md); a tanh limit fitted to the
whole chain's gain at -30, -25 and -20 dBm and the LO switching width fitted to a run at a quarter of
the LO drive carry it to -20 dBm, where it reads within 0.021 dB of the transistors (last row). Everything that is not met or not built is listed in
`signoff/pending`, which CI prints.

The design has no logic: the enable path is transistors inside bias (inverters and an RC timer), so
the check's logic items (a self-checking bench, a reset test in Icarus, the OpenROAD flow and a
fault in logic) have nothing to judge.

Every bench that starts enabled (gain, s11, quiescent, stability, nf, loops, model) first wakes its own
circuit from the power-down point with the LO static and then starts from a .nodeset of every node
of that run (measure/enabled.py). The wake-up bench takes its enabled reference from a supply ramp
with the enable held high instead, so that the reference never comes from the enable path it judges.
No nodeset or gmin is tuned on the corners. `make crossings` runs
the block decks and the quiescent, gain, wakeup, nf and loops benches at five crossings of the
specification's ranges, outside CI; docs/crossings.md records that run. The benches that run at
corners alone (receive, gain, nf, stability and model) read the extracted core with its parallel
fingers merged into one instance each (exact where no mismatch is drawn; the gain bench reads the
same 23.2231 dB at tt either way), which shortens CI; quiescent, which also runs the
mismatch samples, reads the extraction whole.

The datasheet, docs/datasheet.md, gives the pins, the operating conditions, the results table and
the main curves at tt: conversion gain over the band, S11 with an S1P file of the input, the noise
figure estimate over IF, the two-tone output and IM3 of the model and of the whole chain on
transistors, and the supply currents during wake-up. docs/overload.md records the quad at -30 and
-20 dBm in band at ss_cold (`make overload`): VBC reaches 0.52 V at -20 dBm, beyond the 0.3 V that
the specification states with no RF.

## Quadrature variant

mote_quad_iq (ip/mote_quad_iq.sp) puts two mixer cores on the one secondary and takes their LO
from an on-chip divide-by-2 of a 2 f_LO input (lo_div), with its own bias block (bias_iq). Its rows
are the project's own, in signoff/mote_quad_iq.limits.toml, judged by signoff/mote_quad_iq.toml at
the specification's three corners; the configuration's var iq_parts names the folder that holds
lo_div.sp and bias_iq.sp (ip/ unless `-D iq_parts=...`). The polyphase IF stage that turns the
two paths into one image-rejected IF is not built yet and stands in `signoff/pending`.

```
 rfin -- pad_rf -- lna -- xfmr --+-- sp sn --+-- mixer_core I -- ifip ifin
                                             +-- mixer_core Q -- ifqp ifqn
 lo2p lo2n (2 f_LO) -- lo_div -- 0 deg (master) to I, 90 deg behind (slave) to Q
 iref, en -- bias_iq: CG replica at half current, two LO references, divider reference
```

| block | file | what it holds |
|---|---|---|
| mote_quad_iq | ip/mote_quad_iq.sp | the top: rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias vss |
| lo_div | ip/lo_div.sp | static CML divide-by-2 in lv-MOS, two 1 mA latches clocked in antiphase by the AC-coupled 2 f_LO; a clock detector whose keepers hold it balanced and still while the clock is static |
| bias_iq | ip/bias_iq.sp | bias with the CG replica at half current (0.5 mA a side in each core), a second 30 uA LO reference and the divider's 20 uA reference (docs/bias_iq.md); mote_quad keeps bias |

Results from `signoff run signoff/mote_quad_iq.toml` in .ci/run on a clean clone with an empty
HOME on 2026-12-25, commit 8ecbdc6 (spec/table.md of that run; its last line read SIGNOFF PASS).
The clean-clone run after the mismatch sweep left CI (commit 687f9c1) gave every other figure
identical and also ended SIGNOFF PASS. The mixer cores
are the extraction of the drawn layout; pad_rf, lna, xfmr, lo_div and bias_iq are schematics,
which is why signoff writes "on the schematic". Corner runs read the cores with their parallel
fingers merged; the mismatch samples read them whole.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain of the I path, 10 MHz test IF (dB) | 14 to 21 | 18.10 | 17.75 | 18.22 |
| gain of the Q path (dB) | 14 to 21 | 18.10 | 17.75 | 18.22 |
| gain error, magnitude (dB) | at most 0.2 | 0.0006 | 0.0016 | 0.0001 |
| phase error, magnitude (deg) | at most 2.0 | 0.0009 | 0.0093 | 0.0061 |
| image rejection of the ideal I/Q combination (dB) | at least 33 | 88.5 | 78.1 | 85.4 |
| the same over 20 mismatch samples at tt, 50 MHz test IF over 40 ns (dB), in CI in this run and `make iq_samples` since | at least 33 | worst 36.2 (sample 2), best 50.2 | | |
| the same with the 2 f_LO at half amplitude (dB) | at least 33 | 81.5 | 74.5 | 84.3 |
| divider swing at the cores' LO pins, smallest of four (V p-p a side) | at least 0.3 | 0.408 | 0.368 | 0.402 |
| static clock: divider outputs and IFs, 1 to 3 us after enable (mV p-p) | at most 1 | 0.00002 | 0.0001 | 0.00002 |
| active power, 2 f_LO running (mW) | at most 14 | 12.08 | | |
| wake-up, 2 f_LO static (us) | at most 1 | 0.432 | 0.547 | 0.411 |
| power-down at 85 C (uA) | at most 5 | 0.82 | 0.12 | 3.95 |
| S11, worst in band (dB) | at most -10 | -18.9 | -18.0 | -19.5 |
| DSB NF estimate of the I path at 1 MHz (dB) | at most 8 | 2.69 | 2.54 | 2.94 |
| DSB NF estimate of the Q path at 1 MHz (dB) | at most 8 | 2.69 | 2.54 | 2.94 |
| bias loops, the smaller phase margin (deg) | at least 45 | 93.3 | 93.4 | 93.7 |

Power by supply pin at tt in that run's iq bench (2 f_LO running, mean over the second IF period,
bench IF loads included): vdd_lna 3.07 mW, vdd_mix 2.85 mW, vdd_lo 5.78 mW (both cores' LO buffers
and the divider), vdd_bias 0.38 mW; 12.08 mW in all, against a budget of 12.1 mW. The gain and
phase errors at the corners are those of a symmetric schematic with identical extracted cores;
the mismatch samples show what a real die spreads to. The planted fault
tests/faults/iq_q_polarity.patch takes the Q core's LO from the divider's slave in the wrong
polarity; in that run the row image_rejection caught it.

| bench | deck and measurement | figures |
|---|---|---|
| iq | benches/iq.sp, measure/iq.py | each path's gain, gain and phase error, image rejection of the ideal I/Q combination, at the nominal and at half the 2 f_LO amplitude; the divider's swing at the cores' LO pins; power, each supply pin beside the sum |
| wakeup | benches/mote_quad_iq/wakeup.sp | mote_quad's settling of every branch, and static_clock_mv: the divider outputs and both IFs from 1 to 3 us after enable with the 2 f_LO static |
| s11, powerdown | benches/mote_quad_iq/ | as mote_quad's |
| nf | measure/nf_iq.py | mote_quad's DSB estimate split by path, both quads frozen together, each path read at its own IF pins |
| loops | measure/loops.py --top mote_quad_iq | the phase margin of bias_iq's two loops |

The quadrature sense and the combination are stated once, in the datasheet's section on the
variant: Q's LO lags I's by 90 deg, so for a channel above the LO the Q path's IF leads the I
path's by 90 deg, and I + (Q delayed by a quarter IF period) keeps the channel and cancels its
image. `make iq` runs the iq bench at tt. `make iq_samples` (benches/iq_samples.toml, outside
CI) runs its 20 fixed-seed mismatch samples at tt with a 50 MHz test IF over 40 ns, the row
image_rejection_samples (at least 33 dB): that sweep stood in signoff/mote_quad_iq.toml until the
clean-clone .ci/run of the table above took 46.1 min, over the 45 min that CI may take, and it was
the largest sweep of that configuration (20 runs of 5 to 9 min on the whole extracted cores).
`make iq_record` (benches/iq_record.toml, outside CI)
runs at tt the 20 mismatch samples at the 10 MHz test IF, the image record (a tone at f_LO + 2 MHz
and one at f_LO - 2 MHz in two runs, I and Q combined ideally afterwards, measure/iq_record.py;
it must agree with the iq bench's formula within 1 dB) and the receive-from-enable run of the
variant (benches/mote_quad_iq/receive.sp); docs/iq.md records its run.

## Layout

![mixer_core layout](docs/img/mixer_core_layout.png)

The mixer core is drawn by layout/mixer_core.py and covers 18786 um2 (mixer_core.area_um2 in the
run of `signoff run signoff/mixer_core.toml` on 2026-12-24). The CG pair is interdigitated between
dummies over its two boost capacitors. The quad is 32 one-emitter npn13G2 kit cells in four rows
(e3, e4, e4, e3 from the bottom), each row holding one switching pair in A B B A B A A B order, so
that all four devices share the array's centre and a linear gradient offsets neither pair. The two
devices of a pair have equal base, collector and emitter wiring in total, though not cell by cell
(docs/notes.md lists what stays unequal). The LO buffer is mirrored about the same axis. In that run
the kit's DRC deck found no error and LVS matched 33 devices and 14 ports. `make netcaps` prints the
extraction's capacitances of bp, bn, e3 and e4 and their couplings, and `make rules` measures LU.b
and the wide-line spacing rules on the drawn core with the project's own script, which CI runs.

signoff/mixer_core.toml judges the drawn core alone with the bench `core` (benches/core.sp). The
extracted core sits behind the lumped transformer, which the specification keeps outside the drawn
core. An RF current at the primary stands for the cascode's drain, with the LNA's output network
beside it (the cascode's drain admittance, Ct, the 500 ohm tank resistor and the LNA's supply
decoupling). The bias pins come from bench sources set by the bias block's own laws: the CG pair at
50 times the PTAT current, found by a search of operating points in the same run, and vbq from a
replica npn13G2 at the quad's density plus the PTAT offset. The bench wakes from power-down like the
chain's benches. The stand-in leaves out the cascode's gate riding on vdd_lna, so the bench reads
0.8 to 1.0 dB above the whole chain driven at the same point (schematic runs outside the benches,
docs/notes.md).

## Use

Two commands set up a fresh machine and run the work:

```
make receive    # the main job: the whole chain woken from power-down, receiving at tt
make test       # the measurement code's tests
```

Both install the Python packages in requirements.txt first, and every target that runs a bench
draws the core first. `make gain` (or any other bench name of signoff/mote_quad.toml) runs one
bench at tt, `make core` runs the mixer core's own bench at tt, `make blocks` runs the block decks in benches/blocks at the three corners
into build/blocks, `make crossings` runs the crossings, `make headroom` prints the CG pair's
VDS - VDSsat on the schematic core, and `make datasheet` runs benches/datasheet.toml at tt and
redraws the datasheet's curves and S1P file, all outside CI. `make datasheet_table` writes the
results table of a finished sign-off run into the datasheet. `make overload` prints the quad's VBC,
gain and compression at ss_cold with -60, -30 and -20 dBm in band (record: docs/overload.md), and
`make model_record` runs the model bench at the three corners with its step check, the whole
chain's own two-tone and the model's sweep, and draws the datasheet's linearity curve. `make model`
compiles the Verilog-A model with OpenVAF (`make test` and `make signoff` do so first).
The benches and sign-off need
`signoff`, the project's sign-off command, with ngspice, OpenVAF, KLayout and the IHP SG13G2 kit
under $PDK_ROOT. `make signoff` runs it whole on each configuration in signoff/, side by side, and
prints each run's log, exit code and time when all have ended, as CI does (.ci/run). In the
clean-clone run of 2026-12-25 at commit 687f9c1 (empty HOME), .ci/run took 37.4 min in all on 8
cores: the tests 2.0 min, then the three configurations side by side, signoff/mote_quad.toml
2110 s (35.2 min; spec rows 1397 s, three faults 712 s), signoff/mote_quad_iq.toml 1513 s (25.2
min; spec rows 990 s, its fault 523 s) and signoff/mixer_core.toml 125 s. The variant's receive
run of `make iq_record` (one ngspice process) ran beside it for its first 20 min, so these times may
read a little high. The run before, at commit 8ecbdc6 with the variant's 50 MHz mismatch sweep
still in CI, took 46.1 min (mote_quad 2610 s, mote_quad_iq 2352 s, mixer_core 129 s, with
`make iq_record` beside it at a lower priority); that sweep has run as `make iq_samples` since:
on 2026-12-25 at commit de004b9 it ended SIGNOFF PASS in 501 s, every sample's figure as in CI
(worst 36.18 dB, sample 2).
Only a run whose last line reads SIGNOFF PASS is signed off: signoff/mote_quad.toml,
signoff/mixer_core.toml and signoff/mote_quad_iq.toml all end so; signoff/pending holds only the
polyphase IF stage, which is not built yet.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | the blocks, one hand-written SPICE subcircuit each |
| model/ | the Verilog-A model of the whole front end (`make model`) |
| layout/ | the klayout.db script that draws mixer_core (`make layout`), its picture's renderer (`make layout_png`) and the own rule check (`make rules`) |
| benches/ | one ngspice deck a bench (core.sp is the mixer core's own), with the board parts in board.sp; block decks in benches/blocks/; the crossings configuration crossings.toml and the datasheet's datasheet.toml, the overload configuration overload.toml, the model's record model_record.toml, the quadrature variant's mismatch sweep iq_samples.toml and its record iq_record.toml; the variant's own decks in benches/mote_quad_iq/ |
| measure/ | the measurement code: Fourier projection, settling, the NF estimate and its bench, the bias loops bench, the enabled operating point, the overload bench, the model bench and its two-tone arithmetic, the datasheet's curve benches, plots and results table, the extraction's net capacitances |
| signoff/ | the sign-off configurations (mote_quad, mixer_core for the drawn core alone, and the quadrature variant mote_quad_iq with its own rows), the locked limits' copies and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table (design_review.rst) |
| docs/ | design notes (notes.md), the crossings record (crossings.md), the overload record (overload.md), the model (model.md) and the datasheet (datasheet.md) with its S1P file; docs/img/ holds the layout's picture and the datasheet's curves |
