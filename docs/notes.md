# Design notes

Each entry is a design failure met while building the circuit, with its cause and the fix. Figures
come from the block decks in benches/blocks or from `signoff sim` runs on the schematic.

## Mixer core

**LO buffer tail in triode.** The first CML LO buffer drew 1.0 mA instead of 1.5 mA at tt. The pair's
gate bias sat only 0.2 V above the tail mirror's gate, and the 20 um pair needed 0.59 V of VGS, so the
tail kept 0.1 V of VDS. We widened the pair to 40 um and raised the lift resistor to 11.5 kohm
(0.35 V at 30 uA). The tail now keeps about 0.25 V and the buffer draws 1.4 mA at tt.

**Operating point lost at ss_cold.** The wake-up deck's enabled operating point failed at -20 C with
"the temperature limiting function received NaN". The npn13G2 self-heating node of the quad devices
stalls when cold. A quad device dissipates about 0.4 mW, which heats it by a few kelvin, so we turned
self-heating off (selft=0) in the quad as in the bias replicas. The replica and the quad stay alike.

**Operating points that fail by chance.** Up to 4 of the 20 mismatch samples of the quiescent bench,
and once the stability bench at ss_cold, lost their operating point, ngspice reporting trouble with a
quad device. Newton starts with the quad emitters floating between two devices that are both off, and
which cases fail moved with each change of the iteration limits. A first guess of the enabled state
(benches/enabled_nodeset.sp) together with gmin of 1e-11 S and higher iteration limits (itl1=1000,
itl6=200) converged all 32 operating points of the quiescent, stability, gain and s11 runs at every
corner and sample. gmin adds about 10 pA a junction, far below every figure.

**Quad saturates at the largest input.** With -20 dBm in band at ss_cold the worst quad junction is
forward-biased by 0.523 V, against the 0.3 V that the specification states with no RF (`make overload`
on the extracted core, 2026-12-24, docs/overload.md). The IF swings 0.23 V a side and the collectors'
common mode falls 0.14 V as the quad's mean current rises with the tone. The gain does not compress
there (it expands 0.42 dB). The fix is a low-gain mode, the first mode beyond the specification; it
is not built.

## Bias

**iref pin at 1.02 V at ss_cold.** The steering NMOS sat in series with the reference current with
VGS near threshold. The switches were moved into the gate lines, which carry no DC, and the pin now
sits at 0.70 to 0.72 V in both states.

**ib_lo 7 % high.** Mirrors of 4/1 um at 10 uA ran in weak inversion and moved 5 % per 0.1 V of VDS.
Long devices in strong inversion (1/4 um and 1/2 um) fixed it.

**Start-up hang at ss_cold.** A voltage-sensing start-up failed to kick the stuck PTAT core, because
leakage held the npn node at 0.54 V and released the kick. The start-up now senses a copy of the core
current.

**PTAT branches crept until 1.35 us.** A 10 uA core charged about 10 pF of gate line and filter
capacitance. The core now runs at 20 uA and the filter capacitor is 2 pF.

**Wake-up of 1.03 us at ss_cold.** The fast-settle switch was too weak with its gate at 0.65 V. A 4 um
PMOS with its well at the switched node, and an equal NMOS to cancel its feedthrough, fixed it with
0.11 mV of injection at most.

**Supply-current tail after the timer.** A weak snap PMOS made the timer crossing slow, and the
inverter conducted through it. The snap PMOS is now 1/0.13 um and the reset NMOS 2 um.

**CG saturation margin 21 to 25 mV.** The kit's PSP model gives the CG pair a VDSsat of 0.13 to 0.15 V,
not the 4 UT of the plan. The PTAT offset was raised about 9 % through R2/R1, which gives 34 mV at
ss_cold with vbq at 0.984 V.

## Front end

**Real part of the input 17 to 21 ohm.** With Ls of 0.5 nH the pad, ESD diodes and wire (about 150 fF)
divided the real part, and M1's gate-drain overlap took half its gate charge. Ls is now 1.2 nH and the
DC block 1 pF, so Lg lands at 9.5 nH. M1 has no padding capacitor.

**G of 0.09 A/V.** Without a shunt the front end gave too much gain. A 500 ohm rppd shunt at the LNA
output sets G to 0.065 A/V and costs about 2 % of the output noise.

**S11 above 0 dB near 1.5 GHz.** A 10 pF decoupling capacitor resonated with the 1 nH supply bond, so
the cascode gate saw an inductive supply. A 12 ohm rsil resistor damps the decoupling capacitor, and
the cascode gate is tied to vdd.

**K below 1 near 300 MHz.** Below 1 GHz the input's only loss was the bias resistor, and an RC-held
cascode gate was too high an impedance. The cascode gate moved onto the damped supply and the bias
resistor was cut from 19.4 to 12 kohm.

**LNA current 5 % low at tt.** The coil model's 2.3 ohm drop at M1's source was not in the replica. A
115 ohm resistor in the replica's source restores it.

## LO divider

Figures below come from transients of ip/lo_div.sp driving two mixer_core instances' LO inputs
(the load of benches/blocks/lo_div.sp), clocked at 4.963 GHz, unless a line says otherwise.

**No division at 0.2 V p-p (first cut).** With a 16 um track pair, an 8 um hold pair, the track
clock device twice the hold one and 436 ohm loads, a kick into the outputs decayed within three
clock periods. The mixer core's LO input (1 pF in series with the LO pair's gate and its Miller
capacitance) loads each output with about 90 fF, more than the 0.15 pF of the whole budget
estimate: the output pole sat at 82 ps with a track gain of 1.95, and the hold pair took only
73 % of the tail in its phase. Fix: a 16 um hold pair, a 12 um track pair, 80/60 um clock
devices, 5 um loads (683 ohm at tt, 624 ohm at ff_hot).

**Swing and headroom pull apart.** ff_hot (bcs loads) gave the least swing: 0.26 V p-p a side
with 3.8 um loads, 0.36 with 5 um. ss_cold (wcs loads, 1.14 V) sets the ceiling: with 5.3 um
loads, or an 8 um track pair, the track pair's sources sat at 0.13 to 0.15 V, the clock devices
in triode, and the divider counted 39 or 29 output periods in 48. The loads stay at 5 um.

**The ring runs free with the clock static, worst at ss_cold.** With the sizes above and the
clock static, the latches oscillated at 2.0 GHz at ss_cold and 2.5 GHz at tt; ff_hot settled.
The hold gain at half tail is highest at ss_cold (wcs loads, cold devices), not at ff_hot. Tried,
each at the three corners:
- an 8 um hold pair (4.4 um loads): settles at ss_cold, by half every 2 ns, and too weak for the
  swing at ff_hot;
- the tail split toward the track side (3:1 clock devices): the two transparent latches still
  form a ring (2.75 GHz at ss_cold), since each stage's phase exceeds 90 deg at unity gain by the
  20 to 27 deg of its secondary poles (AC run of one latch);
- the split toward the hold side, by width (2.5:1) or with the hold clock gates 50 to 90 mV above
  the track gates: a relaxation oscillation at 1 to 1.5 GHz, because at ss_cold the clock devices
  sit in triode (20 to 40 mV of VDS) and the tail divides by the pairs' source voltages, not by
  the clock; 240 um clock devices with 90 mV held a DC state, but then a 0.2 V p-p clock reached
  the gates at 0.7 of its amplitude and no longer divided;
- a 100 mV offset between the clock gates: still oscillates at tt and ss_cold (the same triode
  split), and an offset shifts the two latches' sampling edges apart, a phase error of about
  1 deg per 5 mV at 0.2 V p-p;
- AC coupling between the latches: gives the track pair headroom, but the ring at GHz stays.
Fix: a clock detector holds the tails off while the clock is static, and releases them within
a few ns of a clock above about 0.1 V p-p a side; the divider itself is left sized for swing.

**Detector margin.** The first detector rectified the clock gates (80 % of the clock after the
coupling), set its threshold by a width ratio (nUT ln k, which grows hot), and held r on a
capacitor behind the threshold resistor, where it averaged the followers' dips at each clock edge
instead of holding the peak. With a 0.2 V p-p clock, r led rf by 12 mV at ff_hot. Fix: the
followers take the clock from the pins through 0.2 pF of their own, the peak is held at the
followers' source, the threshold is 4 uA through 5.5 kohm, the sinks are equal devices, and the
comparator's pair and mirror are long for gain.

**Power-down current through the detector.** With en low a PMOS pulled the comparator output up;
the comparator's pair then conducted backwards into its mirror: 62 uA at ff_hot, 85 C. The output
is now pulled down by an NMOS on enb (the tails are off then anyway, since vm is clamped).

**The divider's start moved its own bias and the cores' for 200 ns; at ss_cold with half the
clock it then fell out of lock.** The variant's first sign-off run (`signoff run
signoff/mote_quad_iq.toml`, 2026-12-24, divider as above) failed two rows: image_rejection_half_lo
11.9 dB at ss_cold, and image_rejection_samples, 13 of 20 samples under 33 dB (worst 21.6 dB).
Probing that ss_cold run: the detector switched the tails on about 5 ns after the clock started;
the tail gates' charge and the clock devices' channel charge came out of ib, a 16 kohm node fed by
20 uA, which fell 50 mV and took some 200 ns to come back; and the divider's outputs, at the rail
with the tails off, fell 0.34 V in common mode when they came on, which each core's 1 pF LO
coupling passed into its own LO reference (ib_lo fell 0.14 V and recovered over 200 ns). The LO
swing at the cores therefore grew through the corners' window (lo_drift 3 to 7 %), the samples'
40 ns window sat inside the start, and at ss_cold with 0.2 V p-p, once the tail current had come
back (130 ns), the track pairs' sources sat at 0.20 V and the latches fell out of lock into a
1.9 GHz free run. The block deck had missed it, since it reads 90 to 110 ns, before that point.
Rerunning two failed samples at 10 MHz over 200 ns gave 33.4 and 34.6 dB. Attempts, each probed
at ss_cold with 0.2 V p-p over 100 to 250 ns (block deck's load, scratch decks not kept):
1. Tails always on; with no clock, 50 uA from a PMOS mirror into gcp and 50 uA out of gcn through
   the bias resistors, to hold the master tracking and the slave holding. The PMOS had no headroom
   at ss_cold, the two currents did not cancel at ib, and ib fell 0.23 V: slower than before.
2. Tails always on; the clock bias from a stack of its own (100 uA through 2.6 kohm into a diode at
   the mirror's density, 1 pF on it), with taps 0.125 V above and below that PMOS switches give to
   gcp and gcn while the clock is static, and 2.5 kohm bias resistors. Current constant from the
   first ns, output swing and quadrature steady by 50 ns, division held at 0.2 V p-p over 150 ns
   (the track pairs' sources at 0.21 V instead of 0.20 V, since the stack sits 30 mV lower).
3. As 2 with 1.5 kohm and 4 um switches: quadrature within 0.5 deg by 30 ns at ss_cold. In the iq
   bench (`signoff sim ... iq --corner tt,ss_cold,ff_hot --samples 20`): image rejection 81 to
   83 dB at the corners, 77 to 81 dB at half clock, 35.6 dB at the worst of 18 samples; two samples
   stopped, one on a singular matrix at the detector's rectifiers in the power-down point (r0 and
   rf floated with en low), one on gmin stepping from its nodeset. With r0 and rf clamped with en
   low both ran (36.8 and 43.1 dB), but the whole configuration then stopped three runs: singular
   matrices at the detector in two power-down points (ff_hot, one sample) and 'timestep too small'
   in a quad transistor at ss_cold as the wake-up's timer let go. The static state left each core's
   LO statically steered to one side and the divider bistable, a point the old state (outputs
   balanced at the rail) never asked of the solver.
Fix: keepers. With no clock, st lifts four NMOS gates that take each tail's current equally from
both outputs of its latch and raise the tail node until the clock devices are off: the outputs
sit balanced at their dividing common mode, the latches carry no current, and there is no loop to
run free; the clock bias stack of attempt 2 stays, without taps or switches. Quadrature within
0.5 deg from the first 10 ns, swing steady by 20 ns, static outputs still to 0.1 uV. The loads
went from 683 to 628 ohm at tt, which lifted the track pairs' sources at ss_cold with 0.2 V p-p
from 0.20 to 0.22 V (steady from 60 ns, division held over 300 ns) for 5 % of swing.
The divider now draws its current whenever it is enabled, clock or not (about 2.1 mA at tt).
Block deck of that design (`make blocks BLOCK_DECKS=benches/blocks/lo_div.sp`, 2026-12-25, the
mixer_core schematic as load, last 48 f_LO periods of 110 ns runs):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| smallest output p-p a side, 0.4 V p-p clock (V) | 0.484 | 0.464 | 0.456 |
| the same, 0.2 V p-p clock (V) | 0.399 | 0.392 | 0.351 |
| lowest clock that divides, 4.963 GHz (V p-p a side) | 0.12 | 0.12 | 0.12 |
| detector margin at 0.2 V p-p (mV) | 23.4 | 30.6 | 16.4 |
| supply current, clock running (mA) | 2.10 | 1.96 | 2.18 |
| output drift with the clock static, 0.92 to 1.02 us (mV p-p) | 2e-9 | 1e-9 | 7e-10 |
| divides again when a 0.2 V p-p clock starts after the static run | yes | yes | yes |
| current with en low, 85 C (uA) | 0.38 | 0.07 | 1.45 |

**A singular matrix at the detector's inputs at ff_hot.** The configuration's run with the keepers
(`signoff run signoff/mote_quad_iq.toml`, 2026-12-24) stopped the iq and nf benches at ff_hot: the
first Newton step of the power-down point reported a singular matrix at dn (dp in the nf bench),
which the benches take as a failure, before gmin stepping found the point. Every other row was
met there, and all 20 samples ran (34.5 to 51.1 dB). With en low, dp and dn reach vss only through
20 kohm and ib, and ib only through clamps whose gates the first step has not yet set. Fix: dp and
dn clamped with en low, as r0 and rf are. The power-down point of every enabled bench's wake-up
deck of that run (35 decks: three corners, 20 samples) then solved with no singular matrix.

## Benches and measurement

**Noise decks lost their operating point at ss_cold.** With the bases driven apart, gmin and source
stepping failed and the noise analysis fell back on a transient operating point. Every frozen-phase
deck now starts from the .nodeset of the woken state described below.

**A nodeset and gmin tuned on three corners.** The enabled benches reached their operating point only
with a hand .nodeset of eight nodes and gmin=1e-11. At tt and at ss with bcs passives, both at 1.14 V
and -20 C, s11 and quiescent then lost it ("trouble with xq1"). Without the recipe, plain Newton
needed gmin stepping at every corner and failed at 3 of 20 mismatch samples at tt. Solved first in
a fresh run, the power-down point converged everywhere we tried, so measure/enabled.py wakes each
bench's own circuit from it (LO static,
RF quiet, 3 us) and writes the final node voltages as .nodeset lines for the bench's own analyses.
All 20 samples now converge directly, and a bench fails if its operating point still needs stepping.

**A resistor's temp= does not hold its noise temperature.** In ngspice 45, temp=16.85 on the source
resistor gave noise at 317 K. The nf bench sets dtemp to 16.85 C less the corner temperature, and a
test holds the source at 290 K within 0.05 K at three temperatures.

**write after noise saved the wrong plot.** Without setplot, write stored the integrated-noise plot,
or after a failed noise operating point the constants plot. The decks select the plot first, and the
parser rejects a rawfile with no spectrum.

**Long receive run.** The 1.5 us receive transient took about 9 minutes with a 5 ps step and
reltol 1e-4. With a 10 ps step and reltol 1e-3 it takes 5 minutes and reads 0.07 dB from the finer run
at tt, so the receive deck uses those settings.

**Return ratio at the wrong break point.** The CG loop was first broken at the replica's gate (MR).
At ff with wcs passives, 1.26 V and 85 C its return ratio started at -180 deg, although the wake-up
transient settled and stayed put for 10 us. A second path stays closed at that break: vg_cg moves
the CG pair's current, the quad's base current pulls vbq, and QC passes that on to MFO. Holding the
quad's base feed or QC's base at its operating value restored an ordinary loop, so the rest of the
circuit with MR's gate held had a right-half-plane pole. The bench now breaks the loop at MFO's
drain, which every path into vg_cg shares, and reads 99.2 deg there.

**Floating nodes in power-down.** With the extracted core, the wake-up bench at tt, 1.14 V and
-20 C lost its enabled operating point and then the power-down point that its enable step starts
from ("trouble with xq3"). With the chain off, the quad emitters (e3, e4) and the LO tail float, held
only by leakage. Three 1 um NMOS clamps driven by hdrg, which is high while disabled, now hold them at
vss. The gain moved by less than 0.01 dB and the power-down current at 85 C rose from 1.44 to 1.50 uA.

**Wake-up reference from scratch.** The clamps cured that point, but the next crossings run failed
the same way at ss with bcs passives, 1.14 V and -20 C. The wake-up bench took its enabled reference
from a plain op from scratch, the one operating point left outside the wake-up method, and a failed
first op also spoiled the power-down point after it. The reference cannot come from the enable step
that the bench judges, since a branch that never starts would then match itself. It now starts from
the .nodeset of a supply ramp with the enable held high (measure/enabled.py --from-ramp), and that
first operating point must converge directly.

**Harmonic bands read through the IF capacitance.** The RF-path noise at 3 f_LO and 5 f_LO was read
as a voltage at the IF pins, at RF, where the quad collectors' and the loads' capacitance leave
21 and 12.7 ohm of differential output impedance against 62 ohm at f_LO (tt). Those bands counted
8.7 and 24 times low. The frozen-on quad carries current to the IF, which the loads turn into
voltage at the IF frequency. The deck now also drives a test current into the IF pins at each
sideband, and the bench divides each band's noise by that impedance squared. F_RF at tt moved
from 1.4536 to 1.4651 (+0.03 dB), read from the same noise runs both ways.

**The first command of the README failed on a fresh clone.** `make receive` stopped at once because
the configuration names the drawn core's GDS and the bench targets depended on setup alone. Every
bench target now builds the layout first, and a test dry-runs each target. The dry run showed a
second trap: make -n executes any line that holds $(MAKE), and the crossings target's line went on
to start the whole crossings run. The sub-make now stands on a line of its own.

**Core bench: first operating point at ss_cold.** The mixer core's own bench (benches/core.sp)
first started plainly, every bias an ideal source and en_mix high from the start. At tt Newton
converged directly; at ss_cold, on the extracted core, it needed dynamic gmin stepping. The bench
now wakes like the chain's benches (measure/enabled.py core): an enable step from power-down with
the LO static and the RF quiet, then a .nodeset of every node, and the run fails if any operating
point of its vg search or transient falls back. The first wake-up then stopped at ss_cold on
"singular matrix: check node ib": the ideal 30 uA LO reference left ib, the tail mirror's gate and
the buffer's gate lines tied to ground only by the mirror diode, which the first iteration holds
off. The reference now has 10 Mohm of output resistance, as board.sp's iref_src has.

**Core bench: source network without the tank resistor.** A current source with only the LNA's
output capacitance beside it (the cascode's drain and Ct) read 51.2 dB ohm at tt on the schematic
core, against 45.2 to 46.4 dB ohm from the model bench's block runs, which keep the LNA's output
network in place. Rsh (500 ohm at out) is the LNA's output resistance and takes a large part of the
current; with it, and with the cascode's own 2.6 kohm, the figure fell about 4 dB. The bench holds
the whole output network of ip/lna.sp at out and the LNA's supply decoupling on vdd_lna, which
returns the primary.

**Core bench: CG pair at 1 mA at every corner.** The vg search first held the CG pair at 1 mA a
side at every corner, the bias block's nominal. The bias block sets it PTAT/R, though: 0.96 mA at
tt, 0.71 mA at ss_cold (an operating point of the whole chain on the schematic core), and the bench
read 47.96 dB ohm at ss_cold and 44.75 at ff_hot on the extracted core, a spread of 3.2 dB against
1.2 dB in the model bench. The search now aims at the bias block's own law, 50 times its PTAT core
current (0.96, 0.74 and 1.26 mA a side), and its vg lands within 2 mV of the chain's vg_cg at the
three corners (0.5118 against 0.5110 V at tt, 0.5768 against 0.5747 V at ss_cold, 0.4384 against
0.4384 V at ff_hot). The extracted core then reads 46.32, 46.92 and 45.62 dB ohm.

**Core bench: 0.8 to 1.0 dB above the chain (open).** Driven by the same current at the cascode's
drain (the model bench's cut, LNA quiet) the whole chain on the schematic core reads 45.57, 46.25
and 44.80 dB ohm at tt, ss_cold and ff_hot; the bench on the schematic core reads 46.44, 47.05 and
45.76. With the real LNA in place of the Norton network the bench read 45.75 dB ohm at tt, and with
vdd_lna an ideal rail both read 46.73: the gap is the cascode's gate, which rides on vdd_lna, whose
bond carries the primary's return. The cascode's drain takes 6.4 + j5.6 mS per volt on vdd_lna at
tt with out held, a term the Norton network leaves out. These comparisons ran outside the project's
benches, on the schematic core; the row keeps 2.1 dB of margin at ss_cold.

## Layout

**The npn13G2 generator's cells failed DRC.** With Nx=8 the PCell drew Via1 cuts that break V1.a
and V1.b, contact bars that break CntB.a and Metal1 that breaks M1.c1. Each quad device is
eight of the kit's one-emitter npn13G2 cells from sg13g2_pr.gds, which pass; LVS merges them to Nx=8.

**No gate contact on single-finger devices.** The gate bar under XMHP and XMHN spanned only the
0.13 um finger, too narrow for a contact (Cnt.g, M1.d). The bar now spans the whole active area.

**Via2 arrays merged on the NWell tie.** A via stack over the header's NWell ring put its Via2 grid
on top of the source straps' own Via2 (V2.a, V2.b). The ring carries Via1 only, and the straps reach
vdd_mix on Metal3.

**Gate-bias resistors inside a guard ring.** XRIP and XRIN first crossed the LO buffer's substrate
ring (Sal.e, salicide block against Activ). They moved outside it.

**The quad was four quadrants.** Each quad device's eight cells first sat in one 4 x 2 block, so the
two devices of each switching pair had centroids 32 um apart and a linear gradient across the array
offset each pair. The rows now carry e3, e4, e4, e3, each one pair in the order A B B A B A A B, and
all four centroids fall on the array's centre. Each device reaches its base and collector lines on
Metal1 in one row and over the other line on Metal2 in the other, so the two devices of a pair have
equal stubs and crossings; the base and collector lines each end on Metal4 risers in mirror image.
The extraction then gives bp 51.01 fF and bn 51.08 fF in all (45.60 and 44.15 before), bp-bn 6.04 fF
(6.44) and e3-e4 12.37 fF (10.57), from `make netcaps`.

**Base lines 0.2 um from the quad's tie ring.** The lowest and highest base lines of the quad lay
0.2 um from the tie ring's Metal1, both wider than 0.3 um, against the 0.22 um of M1.e. `make rules`
had missed it: KLayout's separation check lets a wide line's own edge shield it from another wide
line. The check now adds a space check among the wide parts, and the lines keep 0.25 um.

**Matching left open.** The emitter straps of the quad are now one Metal3 line a row, shared by the
pair, and both base bias resistors join their nets' outer risers alike. The two base coupling
capacitors still join their middle lines 3.4 um apart in height, over leads of equal length. Outside
the quad, e3 couples 6.24 fF to sn and e4 only 0.73 fF to sp, because the CG pair's lines run sp, sn,
e3, e4 upward; this gives e3 4.4 fF more than e4 in all. The offset sigma of 2.26 mV (sign-off run of
2026-12-24, 1.88 mV on the schematic) was measured on the quadrant layout and has not been rerun.

## Model

**Two-tone IM3 of the model 1.3 to 1.5 dB high.** At a 5 ps maximum step, the model's IM3 at
30 dB below iip3_v read 1.3 to 1.5 dB above its own equation, and 1 and 4 MHz disagreed. With the
board's 40 ps LO edges, tanh(v / 0.05) changes sign in about 5 ps, so one step spanned the whole
crossing and the Fourier projection took the error of each crossing. At a 2 ps step both IM3 lines
read within 0.02 dB of the equation (4.4 to 5.3 s a run); the model decks use 2 ps.

**IF error of reltol times vcm.** At the default reltol the model's gain with lo_width 0.2 read
0.03 dB low, and single points of the IF were 1.5 mV off the equation at the LO crossings. The IF
nodes sit at vcm (1 V), so Newton stopped once each side moved less than 1 mV. The model decks set
reltol=1e-6 and vntol=1e-9, which leave 2 uV.

**The model compressed where the transistors expand.** With one tanh, y = (iip3_v/2)
tanh(2 x / iip3_v), the intercept also set the compression, always compressive: at -20 dBm and the
gain bench's 10 MHz test IF the model read 22.49 dB against the transistors' 23.54 dB at tt (-1.05
dB) and 21.67 against 23.33 dB at ss_cold (-1.66 dB), and at 0.1 V p-p of LO a side it lost
0.38 dB where the transistors lose 1.47 dB, lo_width never having been fitted. The whole chain
expands by 0.3 dB at -20 dBm.

First fix, a real cubic: the third order took its size from the cascade and its sign from the
phase of the blocks' IM3 (+1 at tt, where the cascade's IM3 stands 63 degrees from a memoryless
expanding cubic), a limit vlim fitted to the chain's gain at -30, -25 and -20 dBm set the fifth
order, and lo_width was fitted to the reduced-LO run. The gain then agreed within 0.07 dB at each
level at tt, but only because the limit cancelled the cubic's too large in-phase part (the cubic
alone expands 0.74 dB at -20 dBm against the chain's 0.32): the two-tone at -25 dBm, which no fit
saw, read the model's IM3 14.2 dB below the chain's, the two orders cancelling in the product.
Cause: the cascade's IM3 lies 63 degrees from the gain's phase, and a memoryless real cubic can only
put it at 0 or 180. Fix: the third order is complex, its quadrature part a term in d(x^3)/dt, with
the phase read from the blocks (im3_phase). The cubic alone then expands 0.035, 0.113 and 0.368 dB
at -30, -25 and -20 dBm against the chain's 0.036, 0.108 and 0.319; vlim fits the rest (rms 0.0004
dB at tt), and the held-out IM3 at -25 dBm reads 4.8 dB above the chain's at tt instead of 14.2
below (the cascade's intercept adds the two blocks' IM3 magnitudes, the worst case, which alone
puts the model's IM3 about 2 dB high at small signal).

**The model bench's nf estimate lost its operating point at ss_cold.** With the quad drawn in common
centroid, the nf estimate inside the model bench stopped at ss_cold in the wake-up from power-down
("timestep too small; trouble with xq2", every node NaN at the first point), while the nf bench
itself, at the same corner on the same extraction, woke. The only difference was the 0 V source
that cuts the cascode's drain for the block runs; it changes the matrix's order, and the cold
power-down point, with the HBTs at zero current, is fragile. Fix: the nf estimate reads the merged
netlist without the cut, the same netlist as the nf bench; the cut stays in the block runs, which
woke at every corner.

## Model bench

**IM3 product on a second-order product.** The first tones, IF 4 and 6 MHz (and the plan's 2 and
3 MHz), put the lower IM3 product on the tones' difference and the upper on the lower tone's
second harmonic: with the IF tones at f1 = 2 (f2 - f1) the products coincide. Fix: IF tones of 6
and 10 MHz, whose second-order products lie at 4, 12, 16 and 20 MHz, still with the lower IM3 at
the 2 MHz IF and a 0.5 us record.

**A floor from the tones' onset.** With the record 20 ns after the tones started, the mixer's IF
held about 4 uV, 73 dB below the tones, at every multiple of 2 MHz, products or not (8 and 24 MHz
included), and it grew one to one with the level, so the IM3 slope read 1.8 to 2.0. Run on to
1.02 us, the second 0.5 us held 5 nV at 8 MHz: the onset leaves a transient (about 17 ns) whose
tail, not periodic in the record, spreads over the spectrum. Fix: the record starts at 100 ns.

**LO ripple in the projections.** The model's two-tone, free of any onset, still read 1 uV at
10 MHz IF and an IM3 slope of 2.68: the trapezoid projection on the simulator's own uneven steps
of the IF nodes, which carry the LO's harmonics, leaks a little of them into every bin. Fix: the
IF is read through an ideal high-impedance 100 MHz second-order probe whose response is divided
out; the model's slope then reads 3.00.

**Accuracy of the mixer's IM3.** At tt, -50 dBm a tone, the mixer's lower IM3 read 1.30 uV at
5 ps and reltol 1e-4, against 1.04 to 1.13 uV at 2.5 ps or reltol 1e-5; the front end's read
1.31 nV at 5 ps and 1e-5, against 1.03 to 1.04 nV in the other three settings. Fix: each block at
the cheapest setting that agreed with the half-step runs (front end 1e-4, mixer 1e-5, both 5 ps).
Left: at ff_hot, where the mixer's products at -50 dBm lie about 90 dB below its tones, the slopes
read 2.57 (lower) and 3.42 (upper), outside 3 +- 0.3; the intercept is taken at -45 dBm.

**CI time.** The model bench at three corners, and again under its fault, took CI to 29 min
on a clean clone, even with the gain, receive, nf and stability benches on the merged core. The extracted
core's 188 finger instances cost more than the rest of the chain in every Newton step; merged
where no mismatch is drawn (18 instances), the gain bench read the same 23.2231 dB at tt, and the
receive bench 23.156 against 23.164 dB (its reltol is 1e-3) in 263 s against about 750 s.

**CI time after the large-signal model.** The model bench's gain runs at -30, -25 and -20 dBm, its
reduced-LO run and its held-out two-tone lengthen each corner, and its fault reruns all of it: on
a clean clone with an empty HOME (2026-12-24) signoff/mote_quad.toml took 2105 s (spec rows 1235 s,
faults 869 s) beside signoff/mixer_core.toml at 89 s, and .ci/run 37.6 min in all, against 29 min
before. Other simulations ran at a lower priority on the machine during that run. Not done: the
gain runs of the chain at three levels share one woken operating point per corner already; a
shorter settling window for them was not tried, and stays the place to look for the time.

## Bias of the quadrature variant (bias_iq)

**CG pairs 5 % under 0.5 mA a side.** With the replica at exactly 1/16 of 0.5 mA (31.25 uA) the
block deck read 0.491 mA a side at tt with copied core loads whose CG sources sat at vss, and 0.476
mA once the loads became the mixer_core schematic on the secondary's two 1.51 ohm halves. Both
cores' CG sources share those halves, so each source sits about 1.5 mV above the replica's, which
at the device's gm/ID costs 3 %. Fix: MN2 at 1.5 units (7.5 uA, as in bias), so the replica runs
32.5 uA; the CG devices read 0.497 mA a side at tt (`make bias_iq_blocks`).

**The divider's reference looked roomier than it is.** The first load for ib_div was a bare diode,
which held the pin at about 0.45 V and gave MPDV 0.74 V of VSD at tt. lo_div's ib pin goes through a
lift resistor into its tail mirror's diode, and the lift is not sized yet. Fix: the load carries a
17.5 kohm lift (0.35 V at 20 uA, as the core's LO lift) and the deck prints each output mirror's
VSD - VSDsat: 147 mV for ib_div at ss_cold.

**bias's loop fault hardly moves bias_iq.** The planted fault of mote_quad (MFO 5 um long in place
of 0.5 um) takes bias's CG loop to 31 to 44 deg, but bias_iq's only to 71, 75 and 66 deg (tt,
ss_cold, ff_hot, block runs): the four CG gates with their boost capacitors on vg_cg load the loop
more than two do. A fault caught by the variant's bias_loops row has to be planted afresh.

## Quadrature variant

**The static-clock figure found no divider output.** The variant's wake-up bench writes its runs
with `wrdata ... all`, which names node vectors without v() (xdut.loip, ifip), while the iq bench's
own wake writes a list of v(...) vectors; the first static-clock measure looked for v(xdut.loip)
alone and the bench failed at tt. Fix: measure/benchpost.py reads a node under either name and
fails if a table holds both.

**The image record at an image rejection far above the row reads the transient, not the circuit.**
With a behavioural divider of exact quadrature in place of lo_div (outside the project), the image
record at tt read 132.0 dB from the two runs against 135.8 dB from the formula: at that level the
image output is 0.4 nV, at the transient's own error, so the agreement row (1 dB) cannot hold
there. Its comparison is meaningful only near the rows' 33 to 45 dB, which every drawn divider and
mismatch sample gives; with the same behavioural divider's Q outputs delayed by about a degree the
two figures agree: 45.725 dB measured against 45.734 dB from the formula (0.009 dB), gain error
-0.008 dB and phase error 0.590 deg in both runs, where the iq bench at its 10 MHz test IF read
45.63 dB (`signoff sim benches/iq_record.toml image --corner tt` and `signoff sim
signoff/mote_quad_iq.toml iq --corner tt --samples 0`, both with -D iq_parts naming that divider).
