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

We ran `make crossings` on 2026-12-24 from 03:45:37 to 03:51:26 UTC. It took 350 s and ended with
SIGNOFF PASS. The CG pair's saturation margin needs device probes, so it comes from
`signoff sim benches/crossings.toml headroom --schematic -j 3`, run at 03:54:54 UTC. Every figure
comes from the schematic of all five blocks, since no layout is extracted yet.

Every enabled bench (quiescent, gain, nf, headroom) reached its operating point at every point by
the enable step from power-down followed by a .nodeset of every node. No analysis fell back on gmin
stepping, source stepping or a transient operating point. The power-down point that starts each
enable step is found by ngspice's own dynamic gmin stepping. The points tt_low_cold and ss_bcs_cold
lost the enabled point under the earlier fixed nodeset with gmin of 1e-11 S, and they now converge
like the others.

## Results

Rows without a limit are printed only. The VBC bound applies at 1.14 V, -20 C and the slow corner,
so it is judged at slow_cold and ss_bcs_cold and printed elsewhere.

| point | bench | figure | value | limit | status |
|---|---|---|---|---|---|
| slow_cold | gain | gain_db | 22.96 dB | 20 to 26 dB | met |
| slow_cold | nf | nf_dsb_db | 1.75 dB | at most 8 dB | met |
| slow_cold | wakeup | settle_us | 0.456 us | at most 1 us | met |
| slow_cold | wakeup | timer_us | 0.413 us | none | printed |
| slow_cold | quiescent | vb_max_v | 0.984 V | at most 1.05 V | met |
| slow_cold | quiescent | vbc_max_v | 0.144 V | at most 0.3 V | met |
| slow_cold | quiescent | cg_vds_min_mv | 160.5 mV | none | printed |
| slow_cold | headroom | cg_sat_margin_mv | 33.9 mV | none | printed |
| fast_hot_low | gain | gain_db | 23.11 dB | 20 to 26 dB | met |
| fast_hot_low | nf | nf_dsb_db | 2.15 dB | at most 8 dB | met |
| fast_hot_low | wakeup | settle_us | 0.399 us | at most 1 us | met |
| fast_hot_low | wakeup | timer_us | 0.374 us | none | printed |
| fast_hot_low | quiescent | vb_max_v | 0.948 V | at most 1.05 V | met |
| fast_hot_low | quiescent | vbc_max_v | 0.174 V | none here | printed |
| fast_hot_low | quiescent | cg_vds_min_mv | 229.1 mV | none | printed |
| fast_hot_low | headroom | cg_sat_margin_mv | 51.3 mV | none | printed |
| ss_bcs_cold | gain | gain_db | 21.45 dB | 20 to 26 dB | met |
| ss_bcs_cold | nf | nf_dsb_db | 1.85 dB | at most 8 dB | met |
| ss_bcs_cold | wakeup | settle_us | 0.314 us | at most 1 us | met |
| ss_bcs_cold | wakeup | timer_us | 0.279 us | none | printed |
| ss_bcs_cold | quiescent | vb_max_v | 0.976 V | at most 1.05 V | met |
| ss_bcs_cold | quiescent | vbc_max_v | 0.116 V | at most 0.3 V | met |
| ss_bcs_cold | quiescent | cg_vds_min_mv | 159.4 mV | none | printed |
| ss_bcs_cold | headroom | cg_sat_margin_mv | 28.1 mV | none | printed |
| ff_wcs_hot | gain | gain_db | 24.99 dB | 20 to 26 dB | met |
| ff_wcs_hot | nf | nf_dsb_db | 1.99 dB | at most 8 dB | met |
| ff_wcs_hot | wakeup | settle_us | 0.603 us | at most 1 us | met |
| ff_wcs_hot | wakeup | timer_us | 0.575 us | none | printed |
| ff_wcs_hot | quiescent | vb_max_v | 0.959 V | at most 1.05 V | met |
| ff_wcs_hot | quiescent | vbc_max_v | 0.089 V | none here | printed |
| ff_wcs_hot | quiescent | cg_vds_min_mv | 230.4 mV | none | printed |
| ff_wcs_hot | headroom | cg_sat_margin_mv | 57.2 mV | none | printed |
| tt_low_cold | gain | gain_db | 22.17 dB | 20 to 26 dB | met |
| tt_low_cold | nf | nf_dsb_db | 1.79 dB | at most 8 dB | met |
| tt_low_cold | wakeup | settle_us | 0.401 us | at most 1 us | met |
| tt_low_cold | wakeup | timer_us | 0.368 us | none | printed |
| tt_low_cold | quiescent | vb_max_v | 0.983 V | at most 1.05 V | met |
| tt_low_cold | quiescent | vbc_max_v | 0.138 V | none here | printed |
| tt_low_cold | quiescent | cg_vds_min_mv | 163.8 mV | none | printed |
| tt_low_cold | headroom | cg_sat_margin_mv | 26.7 mV | none | printed |

The loops bench was added to the configuration afterwards and run alone with
`signoff sim benches/crossings.toml loops -j 5` on 2026-12-24, on the schematic.

| point | loops phase_margin_deg | CG loop | vbq loop | limit | status |
|---|---|---|---|---|---|
| slow_cold | 90.9 deg | 100.0 deg | 90.9 deg | at least 45 deg | met |
| fast_hot_low | 92.4 deg | 97.2 deg | 92.4 deg | at least 45 deg | met |
| ss_bcs_cold | 91.5 deg | 98.2 deg | 91.5 deg | at least 45 deg | met |
| ff_wcs_hot | 91.0 deg | 99.2 deg | 91.0 deg | at least 45 deg | met |
| tt_low_cold | 91.0 deg | 99.5 deg | 91.0 deg | at least 45 deg | met |

Its first run broke the CG loop at the replica's gate and could not read a margin at ff_wcs_hot,
where the return ratio started at -180 deg. The circuit itself settled there. A second path
through the CG pair and vbq stays closed at that break point, so the bench now breaks the loop at
the folding PMOS drain (docs/notes.md).

No block was changed at the crossings. The gain has its least margin at ss_bcs_cold (1.45 dB
above 20 dB) and at ff_wcs_hot (1.0 dB below 26 dB). The wake-up is slowest at ff_wcs_hot, where
the timer itself runs 0.575 us. The CG pair keeps at least 26.7 mV of saturation margin, least at
tt_low_cold. The quiescent bench draws 9.42 mW at ff_wcs_hot, though the power row binds at the
typical corner only.

## Block decks

Each deck's log was checked for errors, aborts and "timestep too small", as `make blocks` does, and
all 30 runs passed. These decks print figures without limits. Their main figures follow.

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
