# Overload

The specification states the quad's base-collector headroom with the LO running and no RF: the
vbc row, at most 0.3 V, judged at 1.14 V, -20 C and the slow corner (0.137 V at ss_cold in the
clean-clone sign-off run of 2026-12-24). Design review R10 expects an in-band tone of -20 dBm, the 802.15.4 maximum, to
forward-bias those junctions by 0.4 to 0.6 V at ss_cold. This record measures that case. It is
outside CI, gates nothing and adds no row.

## Bench

`make overload` runs `signoff sim benches/overload.toml overload --corner ss_cold`. The configuration
holds the corner ss_cold as signoff/mote_quad.limits.toml defines it (ss, 1.14 V, -20 C, resistors,
capacitors and HBTs wcs) and one command bench, `python3 -m measure.overload`, on the deck
benches/overload.sp. The mixer core is the extraction of its drawn layout (build/gds/mixer_core.gds,
Magic, capacitance only); pad_rf, lna, xfmr and bias are their schematics.

- The enabled point comes from the project's one method (measure/enabled.py): the circuit wakes from
  power-down with the LO static and the RF source quiet, and every run starts from a .nodeset of every
  node of that step. The RF source is quiet during the step, so one woken state serves all three
  levels. A run whose operating point needs gmin or source stepping fails.
- The LO runs from its midpoint (lo_src): 2.438 GHz, 0.4 V peak-to-peak a side. One tone at
  2.440 GHz from the 50 ohm source, at -60 dBm (the small-signal reference), -30 dBm and -20 dBm
  available power. The IF is 2 MHz.
- Each level is a transient of 1 us with a 5 ps step, at the configuration's reltol 1e-4 and gear.
  0 to 0.5 us settles, 0.5 to 1 us (one IF period) is measured. The three runs go two at a time.
- VBC: the largest v(base) - v(collector) over the measured window, of the four quad transistors.
  They are found by net in the simulated mixer_core netlist (bases bp and bn, collectors the ports
  ifp and ifn), since extraction renumbers the devices.
- Gain: the differential IF's 2 MHz phasor over the measured window, over the available amplitude of
  the 50 ohm source (half its EMF), as in the gain bench. The gain over the first IF period is printed
  beside it. Compression is gain(-60 dBm) - gain(level): positive means compressed, negative
  expanded.
- Settling: how far the mean of the differential IF, and that of the IF common mode, moved from the
  window before. The IF's third harmonic against its fundamental is printed too.
- A level whose transient fails is printed as FAILED with no figure, and the bench exits non-zero.

## Run

`make overload` (that is, `signoff sim benches/overload.toml overload --corner ss_cold`) ran on
2026-12-24 from 09:07 to 09:41 UTC (2073 s) at the corner ss_cold, on the extracted mixer core with
the other blocks as schematics. The enable step and all three levels ran to the end, each operating
point straight from the nodeset. No level failed. The -60 and -30 dBm runs took 16 minutes each,
side by side, and the -20 dBm run took 18 minutes after them. An earlier run of the same deck (08:02 to
08:32 UTC, before the common-mode drift and the third harmonic were added to the printout) gave the
same figures to the last printed digit.

| figure | -60 dBm | -30 dBm | -20 dBm |
|---|---|---|---|
| VBC, worst of the four junctions (vbc_max_v) | 0.139 V | 0.226 V | 0.523 V |
| gain over 0.5 to 1 us (gain_db) | 22.916 dB | 22.956 dB | 23.340 dB |
| gain over 0 to 0.5 us (gain_before_db) | 22.916 dB | 22.956 dB | 23.341 dB |
| compression, gain(-60 dBm) - gain(level) (compression_db) | 0 (reference) | -0.039 dB (expanded) | -0.423 dB (expanded) |
| IF third harmonic (if_h3_dbc) | -101.5 dBc | -45.9 dBc | -32.8 dBc |
| drift of the differential IF mean from the window before (if_mean_drift_mv) | 0.002 mV | 0.063 mV | 0.106 mV |
| drift of the IF common-mode mean from the window before (if_cm_drift_mv) | 0.264 mV | 0.237 mV | 0.024 mV |

Worst junction: at -60 dBm base bn over collector ifn; at -30 and -20 dBm base bn over collector ifp. Read
from the same run's waveforms by hand, not printed by the bench: the highest base peak is 1.095 V at
every level, and the IF common mode over the measured window is 0.960, 0.945 and 0.824 V.

**Step check.** The -60 and -20 dBm decks that the earlier run wrote (the same as the final run's)
were run again by hand with the step halved: `tran 2.5p $&tstop 0 2.5p` in place of 5p, each as
`ngspice -b overload.sp` in its own folder under build/overload_step with the same corner header,
netlist and .spiceinit, two at a time, 08:34 to 08:58 UTC on 2026-12-24. measure.overload's
level_figures read them. The gain moved by 0.015 dB at -60 dBm and by 0.025 dB at
-20 dBm, the compression at -20 dBm from -0.423 to -0.433 dB, and VBC at -20 dBm from 0.523 to
0.524 V. The third harmonic at -60 dBm (-101 dBc against -110 dBc) is the numerical floor, not a
figure of the circuit. The -30 dBm expansion of 0.04 dB is less than twice what the step moved at
the other levels, so it reads as no change; -30 dBm was not rerun.

## What it means

**VBC.** With the tone at -20 dBm the worst quad junction is forward-biased by 0.52 V, inside R10's
0.4 to 0.6 V and well beyond the 0.3 V of the specification's statement. Two things drop the
collectors. The IF swings 0.23 V a side, and the quad's mean current rises with the tone, so the
IF common mode falls by 0.14 V (0.960 V at -60 dBm, 0.824 V at -20 dBm). The base peak stays at
1.095 V. At -30 dBm VBC is 0.23 V, under 0.3 V. The specification's statement itself is unchanged:
it is judged with the LO running and no RF, by the vbc row (0.137 V at ss_cold); the -60 dBm run here,
nearly without RF, reads 0.139 V.

**No compression by -20 dBm.** The gain does not fall: it rises by 0.04 dB at -30 dBm and by 0.42 dB
at -20 dBm. The likely cause is the CG pair running class AB: its mean current rises (the common-mode fall
above), which raises its transconductance faster than the saturating quad takes gain away. At -20 C a base-collector
forward bias of 0.52 V should pass little current in npn13G2, so the quad is not yet hard in
saturation. Neither cause was separated by a run. The third harmonic at the IF grows from -46 dBc
at -30 dBm to -33 dBc at -20 dBm: the conversion is no longer linear even though its fundamental
holds. The IF means moved by at most 0.11 mV (differential) and 0.26 mV (common mode) from the
window before, so the windows were settled.

**Against R10.** R10's VBC is confirmed. A 0.52 V forward bias at the specification's largest input
is what the specification's headroom statement exists to avoid, even though the gain holds at
-20 dBm. A low-gain mode (an LNA current step or a switched primary shunt, on a pin) stays the
first mode beyond the specification, aimed at holding VBC under 0.3 V up to -20 dBm; -30 dBm, at
0.23 V, already lies inside that bound. Not run: other corners, levels between -30 and -20 dBm,
levels above -20 dBm, and a blocker out of band.
