# Crossings

The three signed-off corners move process, passives, supply and temperature together. We also
run each block's shortest benches at five crossings of the specification's ranges, where the
extremes pull apart. These runs are outside CI. `make crossings` runs every block deck in
benches/blocks at the five points and then `signoff run benches/crossings.toml -j 3`.

| point | process | resistors, capacitors, HBTs | supply | temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 1.14 V | -20 C |
| fast_hot_low | ff | bcs | 1.14 V | 85 C |
| ss_bcs_cold | ss | bcs | 1.14 V | -20 C |
| ff_wcs_hot | ff | wcs | 1.26 V | 85 C |
| tt_low_cold | tt | typ | 1.14 V | -20 C |

The diodes follow the process. The slow_cold point has the settings of the signed-off corner ss_cold.

## Run

We ran `make crossings` on 2026-12-24 from 05:55:45 to 06:15:24 UTC. It took 1178 s and ended with
SIGNOFF PASS. The mixer core in every bench of that run is the extraction of its drawn layout, and
pad_rf, lna, xfmr and bias are their schematics. The CG pair's saturation margin needs device
probes, so it comes from `signoff sim benches/crossings.toml headroom --schematic -j 5`, run at
06:20 UTC on the schematic core.

Every enabled bench (quiescent, gain, nf, loops) reached its operating point at every point by the
enable step from power-down followed by a .nodeset of every node, with no fallback on gmin stepping,
source stepping or a transient operating point. The wake-up bench took its enabled reference from a
supply ramp with the enable held high, and that point also converged directly. The power-down point
that starts each enable step is found by ngspice's own dynamic gmin stepping.

## Results

Rows without a limit are printed only. The VBC bound applies at 1.14 V, -20 C and the slow corner,
so it is judged at slow_cold and ss_bcs_cold and printed elsewhere.

| point | bench | figure | value | limit | status |
|---|---|---|---|---|---|
| slow_cold | gain | gain_db | 22.90 dB | 20 to 26 dB | met |
| slow_cold | nf | nf_dsb_db | 1.79 dB | at most 8 dB | met |
| slow_cold | wakeup | settle_us | 0.456 us | at most 1 us | met |
| slow_cold | wakeup | timer_us | 0.413 us | none | printed |
| slow_cold | quiescent | vb_max_v | 0.984 V | at most 1.05 V | met |
| slow_cold | quiescent | vbc_max_v | 0.137 V | at most 0.3 V | met |
| slow_cold | quiescent | cg_vds_min_mv | 161.0 mV | none | printed |
| slow_cold | loops | phase_margin_deg (CG loop, vbq loop) | 91.1 deg (100.2, 91.1) | at least 45 deg | met |
| slow_cold | headroom | cg_sat_margin_mv | 33.9 mV | none | printed, schematic core |
| fast_hot_low | gain | gain_db | 23.04 dB | 20 to 26 dB | met |
| fast_hot_low | nf | nf_dsb_db | 2.15 dB | at most 8 dB | met |
| fast_hot_low | wakeup | settle_us | 0.399 us | at most 1 us | met |
| fast_hot_low | wakeup | timer_us | 0.374 us | none | printed |
| fast_hot_low | quiescent | vb_max_v | 0.948 V | at most 1.05 V | met |
| fast_hot_low | quiescent | vbc_max_v | 0.165 V | none here | printed |
| fast_hot_low | quiescent | cg_vds_min_mv | 229.9 mV | none | printed |
| fast_hot_low | loops | phase_margin_deg (CG loop, vbq loop) | 92.6 deg (97.4, 92.6) | at least 45 deg | met |
| fast_hot_low | headroom | cg_sat_margin_mv | 51.3 mV | none | printed, schematic core |
| ss_bcs_cold | gain | gain_db | 21.42 dB | 20 to 26 dB | met |
| ss_bcs_cold | nf | nf_dsb_db | 1.83 dB | at most 8 dB | met |
| ss_bcs_cold | wakeup | settle_us | 0.314 us | at most 1 us | met |
| ss_bcs_cold | wakeup | timer_us | 0.279 us | none | printed |
| ss_bcs_cold | quiescent | vb_max_v | 0.976 V | at most 1.05 V | met |
| ss_bcs_cold | quiescent | vbc_max_v | 0.109 V | at most 0.3 V | met |
| ss_bcs_cold | quiescent | cg_vds_min_mv | 160.0 mV | none | printed |
| ss_bcs_cold | loops | phase_margin_deg (CG loop, vbq loop) | 91.7 deg (98.4, 91.7) | at least 45 deg | met |
| ss_bcs_cold | headroom | cg_sat_margin_mv | 28.1 mV | none | printed, schematic core |
| ff_wcs_hot | gain | gain_db | 24.90 dB | 20 to 26 dB | met |
| ff_wcs_hot | nf | nf_dsb_db | 2.02 dB | at most 8 dB | met |
| ff_wcs_hot | wakeup | settle_us | 0.603 us | at most 1 us | met |
| ff_wcs_hot | wakeup | timer_us | 0.575 us | none | printed |
| ff_wcs_hot | quiescent | vb_max_v | 0.959 V | at most 1.05 V | met |
| ff_wcs_hot | quiescent | vbc_max_v | 0.082 V | none here | printed |
| ff_wcs_hot | quiescent | cg_vds_min_mv | 231.0 mV | none | printed |
| ff_wcs_hot | loops | phase_margin_deg (CG loop, vbq loop) | 91.1 deg (99.3, 91.1) | at least 45 deg | met |
| ff_wcs_hot | headroom | cg_sat_margin_mv | 57.2 mV | none | printed, schematic core |
| tt_low_cold | gain | gain_db | 22.13 dB | 20 to 26 dB | met |
| tt_low_cold | nf | nf_dsb_db | 1.81 dB | at most 8 dB | met |
| tt_low_cold | wakeup | settle_us | 0.401 us | at most 1 us | met |
| tt_low_cold | wakeup | timer_us | 0.368 us | none | printed |
| tt_low_cold | quiescent | vb_max_v | 0.983 V | at most 1.05 V | met |
| tt_low_cold | quiescent | vbc_max_v | 0.131 V | none here | printed |
| tt_low_cold | quiescent | cg_vds_min_mv | 164.3 mV | none | printed |
| tt_low_cold | loops | phase_margin_deg (CG loop, vbq loop) | 91.2 deg (99.6, 91.2) | at least 45 deg | met |
| tt_low_cold | headroom | cg_sat_margin_mv | 26.7 mV | none | printed, schematic core |

The gain has its least margin at ss_bcs_cold (1.42 dB above 20 dB) and at ff_wcs_hot (1.10 dB below
26 dB). The wake-up is slowest at ff_wcs_hot, where the timer itself runs 0.575 us. The CG pair keeps
at least 26.7 mV of saturation margin, least at tt_low_cold. The quiescent bench draws 9.40 mW at
ff_wcs_hot, though the power row binds at the typical corner only.

## Failures met and mended

Three runs failed before this one, and each mend is in docs/notes.md.

- The loops bench first broke the CG loop at the replica's gate and could not read a margin at
  ff_wcs_hot, where the return ratio there started at -180 deg although the circuit settled. It now
  breaks the loop at the folding PMOS drain, which every path into vg_cg shares.
- On the extracted core, the wake-up bench lost its operating points at tt_low_cold ("trouble with
  xq3"). The quad emitters and the LO tail floated with the chain off. Power-down clamps now hold
  them at vss.
- The next run failed the same way at ss_bcs_cold, because the wake-up bench took its enabled
  reference from a plain op from scratch. It now starts from the supply-ramp woken state.

Each mended point stays a row of benches/crossings.toml.

## Block decks

The same `make crossings` run ran every block deck at the five points. Each deck's log was checked
for errors, aborts and "timestep too small", as `make blocks` does, and all 30 runs passed. These decks print figures without limits. Their main figures follow.

| deck | figure | slow_cold | fast_hot_low | ss_bcs_cold | ff_wcs_hot | tt_low_cold |
|---|---|---|---|---|---|---|
| bias_op | settle_us | 0.440 | 0.388 | 0.299 | 0.591 | 0.388 |
| bias_op | timer_us | 0.413 | 0.374 | 0.279 | 0.575 | 0.368 |
| bias_op | cg_margin_mv | 35.0 | 52.4 | 28.4 | 60.5 | 27.4 |
| bias_op | vbq_v | 0.987 | 0.950 | 0.977 | 0.967 | 0.985 |
| bias_op | vg_overshoot_pct | 0.08 | 0.07 | 0.07 | 0.09 | 0.08 |
| bias_pd | idd_pd_ua | 0.0002 | 0.125 | 0.0002 | 0.131 | 0.0007 |
| frontend_ac | s11_max_db | -17.97 | -18.59 | -17.71 | -17.20 | -18.46 |
| frontend_ac | gain_est_db | 22.62 | 24.10 | 22.66 | 24.26 | 22.48 |
| frontend_ac | nf_db | 1.77 | 2.10 | 1.79 | 2.03 | 1.79 |
| frontend_bias | settle_1pct_ns | 156 | 96 | 110 | 134 | 129 |
| frontend_sp | k_min | 2.11 | 1.52 | 1.96 | 1.19 | 1.99 |
| frontend_sp | mu_min | 1.089 | 1.085 | 1.098 | 1.034 | 1.094 |
| frontend_tran | ring_primary_db | -92.8 | -100.9 | -94.4 | -95.0 | -104.8 |
| frontend_tran | ring_sp_db | -89.1 | -103.7 | -115.6 | -92.3 | -92.2 |

The front end stays unconditionally stable at every point, with mu at least 1.034 at ff_wcs_hot.

## Not run at the crossings

The whole-chain benches receive, s11, stability and powerdown were not run at these points. The
block decks frontend_ac, frontend_sp and bias_pd cover S11, stability and power-down of the blocks
instead.
