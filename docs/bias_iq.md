# bias_iq: bias generator of the quadrature variant

ip/bias_iq.sp, schematic. It is bias (ip/bias.sp, which mote_quad keeps as signed off) with three
changes that the quadrature variant needs (architecture, section "Quadrature variant"; design
review of the variant, Q1):

- the CG replica runs at 1/16 of 0.5 mA (MR, 1/16 of a CG device, as in bias), so the two CG
  pairs that share vg_cg run 0.5 mA a side each at tt instead of 1 mA;
- a second 30 uA LO buffer reference, ib_lo2, equal to ib_lo;
- ib_div, 20 uA sourced into the divider's ib pin, which takes it into its lift resistor and tail
  mirror diode.

It is a file of its own because ib_lo2 and ib_div are extra pins, which a subcircuit parameter
cannot add.

## Pins

| pin | direction | use |
|---|---|---|
| iref | in | 10 uA reference, into the block; a dummy diode takes it while disabled |
| en | in | enable, CMOS level |
| ib_lna | out | PTAT/R current, 50 uA at tt, into the LNA's gate-bias replica |
| vg_cg | out | gate bias of both cores' CG pairs, from the replica at the CG's own VDS |
| vbq | out | quad base bias of both cores: replica VBE + PTAT offset |
| ib_lo | out | 30 uA into the I core's LO tail mirror |
| ib_lo2 | out | 30 uA into the Q core's LO tail mirror |
| ib_div | out | 20 uA into lo_div's ib pin |
| en_mix | out | buffered enable for both cores' headers and the divider |
| vdd, vss | supply | vdd_bias of the top |

Every output clamps to vss with the enable low.

## Figures

Block decks on the schematic, with the variant's loads (benches/blocks/bias_iq_load.inc: the I and
Q cores are the mixer_core schematic on the secondary's two halves, the LNA's and the divider's bias
inputs copied from their cells). Run by `make bias_iq_blocks` (logs in build/blocks/CORNER/).

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| CG current a side, each of the four devices (I core, Q core) | 0.497 | 0.365 | 0.677 | mA |
| CG current, both cores | 1.989 | 1.461 | 2.708 | mA |
| CG VDS - VDSsat | 72.9 | 63.2 | 92.0 | mV |
| ib_lna | 50.4 | 37.7 | 67.8 | uA |
| ib_lo, ib_lo2 | 29.7, 29.7 | 28.3, 28.3 | 30.6, 30.6 | uA |
| ib_div | 19.9 | 19.0 | 20.5 | uA |
| ib_div pin voltage (17.5 kohm lift) | 0.793 | 0.868 | 0.711 | V |
| output mirror VSD - VSDsat: ib_lo, ib_div, ib_lna | 227, 264, 495 | 116, 147, 405 | 341, 385, 584 | mV |
| vbq | 0.973 | 0.987 | 0.954 | V |
| vg_cg | 0.470 | 0.540 | 0.390 | V |
| supply current of the block (vdd_bias, outputs included) | 315.7 | 253.6 | 398.3 | uA |
| wake-up from enable to every branch and the supply within 1 % | 0.419 | 0.560 | 0.400 | us |
| fast-settle timer | 0.400 | 0.413 | 0.388 | us |
| vbq change for an 8 uA base-current step | -3.95 | -4.70 | -3.35 | mV |
| power-down current, enable low, iref off (iref on) | 0.0029 (0.0029) | 0.0002 (0.0002) | 0.138 (0.138) | uA |

The CG and LNA currents follow bias's PTAT/R law, which tracks the IF load resistor (0.96, 0.71 to
0.74 and 1.26 mA a side in mote_quad): bias_iq gives half of bias's at each corner. The
supply-current budget of 0.4 mA is typical. The ss_cold enabled point of the op deck comes through
ngspice's transient op; the deck prints the woken transient's vg_cg and vbq against it
(0.0002 mV and 0.0009 mV apart).

Loops, phase margin of the two loops (Tian probe at the folding PMOS drain on vg_cg, at the shunt
npn's base on vbq), from `make bias_iq_loops` (block with the variant's loads, schematic):

| loop | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| vg_cg replica loop | 109.6 | 109.2 | 110.4 | deg |
| vbq shunt loop | 92.8 | 93.0 | 93.1 | deg |

![bias_iq loop gains](img/bias_iq_loops.png)

On the variant's top level the loops bench reads bias_iq through `python3 -m measure.loops --top
mote_quad_iq`, which puts the same probes in the instance Xbias and prints the figure
phase_margin_deg. Run with `signoff sim` on the schematic, ip/mote_quad_iq.sp as its top and a
stand-in for the divider made before lo_div was sized (its ib pin's lift and diode, static
outputs), it read 109.4 / 92.8 deg at tt, 109.1 / 92.9 at ss_cold and 110.2 / 93.1 at ff_hot
(CG / vbq), within 0.5 deg of the block runs. With the sized lo_div and the extracted cores, in the
configuration's run before the detector's input clamps (`signoff run signoff/mote_quad_iq.toml`,
2026-12-24), the loops bench read 109.6 / 93.3 deg at tt, 109.2 / 93.4 at ss_cold and 110.4 /
93.7 at ff_hot; the README gives the clean-clone run's figure, the smaller of the two loops.

The divider's part of benches/blocks/bias_iq_load.inc (lift and diode at its ib pin, the clock
gates' feeds) follows lo_div as it stood before its clock bias moved to a stack of its own; the
feeds carry no DC, so ib_div's load and headroom are as in lo_div now (its lift is 13 kohm there,
17.5 kohm in the load, which leaves the load the harder case).
