Design review
=============

The plan of mote-quad was reviewed twice by reading, against the specification, before any circuit
was built, by reviewers who had only the specification and the plan. The built circuit and the
drawn design were reviewed again by simulation. Each finding below names its failing case, how
severe it is, what was changed (or why nothing was), and the test or run that now covers it. The
status is what the latest runs show, each naming its run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 20 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - enable low at 1.26 V, 85 C: vdd_mix feeds the 20 kohm bench loads through RL, 125 uA against 5 uA
     - binding row missed
     - PMOS header (240 um, under 10 ohm) above RL1 and RL2 in mixer_core, off with en_mix; its drop is in the headroom stack
     - powerdown row at every corner, each supply pin printed
     - built, met at tt, ss_cold and ff_hot
   * - R2
     - a PULSE LO stores a rail on the coupling capacitors, so the bases sit 0.1 to 0.2 V high for tens of ns and base_bias, vbc, offset and leakage read start-up
     - false readings
     - LO sources start at their common midpoint (lo_src in benches/board.sp); windows open after the coupling constants (Rb Cc 1 ns, LO input 5 ns); every LO-driven bench prints its drift against the window before
     - tests/test_board.py checks the LO shape; gain prints gain_first_db, receive gain_window_before_db, quiescent vb_drift_mv and if_offset_drift_mv
     - built
   * - R3
     - ff_hot: the 50 ohm source's noise is taken at 358 K, so a true 8.7 dB NF reads 7.9 dB
     - false pass
     - the source resistor is held at 290 K and the IF term uses T0 = 290 K
     - attenuator test at 85 C in tests/test_noise.py
     - built
   * - R4
     - the model cascade counts the tank's circulating current twice: model gain 12 to 17 dB high
     - false model
     - both block runs cut at the cascode drain current
     - model bench, with the model
     - done: both block runs cut by a 0 V source at the cascode's drain (measure/model_bench.py); the cascade matches the whole chain within 0.006 dB at all three corners (clean-clone sign-off run, 2026-12-24); tests/test_cascade_tank.py shows the cut on a known tank, and the tank's current reading more than 3 times high
   * - R5
     - bcs resistors, lower wT and CG gm at ff_hot take the gain below 20 dB
     - binding row missed
     - LNA and CG currents are PTAT over an rppd resistor, so gm RL holds over resistor corners; gain budgeted per corner
     - gain and function rows at every corner
     - built; gain 22.9 to 23.4 dB over the three corners on the extracted core (clean-clone sign-off run of 2026-12-24), 21.5 to 25.0 dB at the crossings
   * - R6
     - Lg of 9 nH with Q 2.5 to 3.5 is not reachable without detuning S11 or adding an on-chip coil
     - binding row at risk
     - input network of Q 1.5 to 2.5 with Lg 9.5 nH off chip, Ls 1.2 nH, 1 pF DC block
     - s11 row at every corner
     - built, met
   * - R7
     - 0.5 mA per CG side clips at -37 dBm per tone, so a usual two-tone level reads a poor IIP3
     - false reading
     - 1.0 mA per side, two-tone at most -45 dBm per tone with the IM3 slope printed
     - model bench
     - done: 1.0 mA a side; tones at -45 and -50 dBm, the IM3 slope printed for both products at every corner: within 3 +- 0.3 except the mixer's at ff_hot (2.57 and 3.42, products near the transient's floor), docs/model.md
   * - R8
     - a constant base-bias offset leaves the CG pair 11 mV from saturation at 85 C
     - gain and linearity loss
     - PTAT offset in vbq from a ratio of rppd resistors; vg_cg from a replica at the CG's own VDS
     - ``make headroom`` prints cg_sat_margin_mv from device probes on the schematic core; quiescent prints the pair's VDS from node voltages (cg_vds_min_mv), which also holds on the extracted core
     - built, 33.9 mV or more at all three corners (headroom run of 2026-12-24)
   * - R9
     - fast-settle switches without a timer either stay closed or open while the bias still moves
     - wake-up row missed
     - RC timer of about 0.4 us in bias; iref held in a dummy diode while disabled; wake-up judged against an enabled operating point in the same deck
     - wakeup prints timer_us and settle_us at every corner
     - built, met
   * - R10
     - -20 dBm in band saturates the quad at ss_cold, unseen by the vbc row
     - overload unseen
     - the vbc row stays the headroom statement; an overload record at -30 and -20 dBm; a low-gain mode is the first mode beyond the specification
     - ``make overload`` (measure/overload.py, tests/test_overload.py), record docs/overload.md
     - built; run of 2026-12-24 at ss_cold on the extracted core: VBC 0.226 V at -30 dBm and 0.523 V at -20 dBm, as R10 expects; no compression (gain expands 0.04 and 0.42 dB); low-gain mode not built

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 20 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - a 20 uA bias branch still 10 % low at 1 us moves the 0.3 mA vdd_bias pin by only 0.7 %, so a 1 % band on the pin passes
     - false pass of the wake-up row
     - the wakeup bench saves the current of every device in bias beside the four supply pins and holds each to 1 % of its own enabled value (0.1 uA floor for branches that end off)
     - wakeup settle_us over 63 branches; tests/test_settle.py shows the hidden branch caught
     - built, met

Review of the built circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 20 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - B1
     - tt and ss with bcs passives at 1.14 V and -20 C: s11 and quiescent lost the enabled operating point ("trouble with xq1"), because the nodeset and gmin=1e-11 had been tuned on the three corners
     - bench fails at a crossing
     - the nodeset file and the gmin option are gone; every enabled bench (gain, s11, quiescent, stability, headroom, nf, loops) first wakes its own circuit from the power-down point with the LO static (measure/enabled.py) and starts from a .nodeset of every node of that run, and fails if the operating point still needs gmin or source stepping; the wake-up bench takes its enabled reference from a supply ramp with the enable high instead, so that the reference never comes from the enable path it judges; power-down clamps on e3, e4 and the LO tail leave no node floating with the chain off
     - tests/test_enabled.py; ``make crossings`` (docs/crossings.md); quiescent at tt over 20 mismatch samples, where plain Newton had lost 3
     - built
   * - B2
     - no row judged the bias loops: the 5 pF moved from vg_cg to nc takes the CG replica loop from 98 to 41 to 45 deg
     - instability unseen
     - locked row bias_loops, the smaller phase margin of the two loops at every corner; the loops bench breaks the folding PMOS drain (MFO, which every path into vg_cg shares) and the shunt npn base (QR) with Tian probes in an AC run of the whole enabled chain, woken by the same enable step and .nodeset as the other enabled benches
     - loops at tt, ss_cold and ff_hot and at the five crossings; tests/test_loops.py; fault tests/faults/folding_pmos_length.patch (MFO 5 um long: 39.0, 45.5, 32.1 deg) caught by spec:bias_loops
     - built, met: CG loop 97.3 to 100.0 deg, vbq loop 90.9 to 92.4 deg
   * - B3
     - the gain over the on-chip pad node reads 10 to 14 dB, against 20 to 26 dB from the source's available amplitude
     - misread reference
     - none to the rows; the gain bench prints gain_pad_db beside gain_db
     - gain bench; the datasheet states the reference plane
     - gain_pad_db printed; docs/datasheet.md states the reference plane once and plots gain_pad_db beside the gain over the band (make datasheet, 2026-12-24)
   * - B4
     - the README claimed a wake-up under half a microsecond, while ff with wcs passives at 1.26 V and 85 C reads 0.60 us
     - claim wider than its runs
     - claims name the corners and runs they come from
     - README and docs/datasheet.md
     - done: each wake-up figure names its run and corners


Review of the drawn design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 20 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - L1
     - the mixer core's own configuration held the chain's gain with pad_rf, lna, xfmr and bias as schematics; kind analog judges a row only where every block of its bench is drawn, and the lumped transformer and pad will never be drawn, so the row stayed open for good
     - the drawn core never signed off
     - the locked row is now core_transimpedance on the core alone (42 to 49 dB ohm); the bench ``core`` (benches/core.sp) drives the lumped transformer at its primary with an RF current beside the LNA's output network, the bias pins from bench sources set by the bias block's own laws; signoff/mixer_core.toml lists mixer_core alone
     - ``signoff run signoff/mixer_core.toml``; tests/test_benchpost.py and tests/test_benches.py for the bench's arithmetic and deck
     - done: 46.32, 46.92 and 45.62 dB ohm at tt, ss_cold and ff_hot on the extracted core; the run ends SIGNOFF PASS (2026-12-24), and again in .ci/run on a clean clone with an empty HOME (45.61 to 46.91 dB ohm); the 'tool:' row left signoff/pending. The bench reads 0.8 to 1.0 dB above the whole chain driven at the same point (docs/notes.md)
   * - D1
     - the model held only at the small-signal point it was fitted at: at -20 dBm (10 MHz test IF) the transistors expand (23.54 dB at tt) while the model compressed (22.49 dB), 1.66 dB apart at ss_cold; at a quarter of the LO drive the transistors lose 1.47 dB and the model 0.38 dB (lo_width never fitted); one tanh set both the intercept and the compression, with the wrong sign
     - serious: a system simulation with the model misjudges the front end near the 802.15.4 maximum input
     - the third order is complex, of the cascade's size and IM3 phase (63 deg at tt), its quadrature part a term in d(x^3)/dt; a limit vlim is fitted to the whole chain's gain at -30, -25 and -20 dBm, lo_width to a run at 0.1 V p-p LO a side; a real cubic of the right sign was tried first and failed the held-out two-tone by 14 dB (docs/notes.md)
     - the row model_gain_large in signoff/mote_quad.toml (the model's gain at -20 dBm against the transistors' within 1 dB, every corner); a two-tone at -25 dBm that no fit saw; tests/test_model.py and tests/test_model_bench.py for the equations and fits; ``make model_record``
     - done: 0.014, 0.011 and 0.021 dB at tt, ss_cold and ff_hot, within 0.03 dB from -60 to -20 dBm and at the reduced LO (``signoff sim`` of the model bench, 2026-12-24, docs/model.md). The held-out IM3 at -25 dBm a tone reads 4.8, 5.8 and -0.6 dB against the chain (high by the worst-case cascade and the chain's own fifth order); the datasheet's model curves stop at -25 dBm a tone and -20 dBm, where the chain was run
   * - D2
     - each quad device's 8 emitters stood in one 4 x 2 block, so the two devices of a switching pair had centroids 32 um apart and a linear gradient offset each pair, while the README called the quad common-centroid
     - offset and LO leakage from a gradient; a claim wider than the drawing
     - the emitters are interdigitated: rows e3, e4, e4, e3, each holding one pair in A B B A B A A B order, so all four devices share the array's centre; base, collector and emitter wiring equal per device in total, the base risers mirrored
     - DRC, LVS and the layout fault in ``signoff run signoff/mixer_core.toml``; ``make netcaps`` (tests/test_netcaps.py)
     - done: DRC and LVS pass, the fault is caught by lvs, area unchanged at 18786 um2. Extracted capacitance before and after (fF): bp 45.60 and 51.01, bn 44.15 and 51.08, e3 113.67 and 119.23, e4 109.65 and 114.82, bp-bn 6.44 and 6.04, e3-e4 10.57 and 12.37. The same rework found two M1.e spaces of 0.2 um that ``make rules`` had missed (docs/notes.md); both the check and the layout are mended. In the clean-clone sign-off run of the final design (2026-12-24) the untrimmed IF offset's sigma over 20 samples read 1.85 mV against 2.26 mV in the last run before D2, and the worst LO leakage -100.4 dBm against -97.9 dBm; samples and seeds are the same, but one run each is no measure of the gradient alone
   * - D3
     - the RF-path noise at 3 f_LO and 5 f_LO was read as a voltage at the IF pins, where the IF capacitance leaves 21 and 12.7 ohm against 62 ohm at f_LO (tt), so those bands counted 8.7 and 24 times low
     - NF estimate low by 0.03 dB
     - each band is read as the current into a shorted IF: the deck drives a test current into the IF pins at each sideband, and the bench divides the band's noise by that impedance squared
     - nf at tt, ss_cold and ff_hot; tests/test_nf_bench.py (equal currents through a falling impedance come back equal; swapped sidebands; missing or garbled impedance runs fail)
     - done: F_RF at tt 1.4536 before, 1.4651 after, from the same noise runs; NF 1.946, 1.824 and 2.125 dB at tt, ss_cold and ff_hot (``signoff sim`` of the nf bench on the extracted core as drawn before D2, 2026-12-24; the sign-off run of the final design is in the README)

The same review found these sound, by its own simulations at tt (and at three corners where
named), which were read here and not rerun: the extracted core's capacitance asymmetries give 11 to
24 uV of systematic IF offset, -147 dBm of LO leakage and an IIP2 above +55 dBm, all negligible
against the 2.26 mV mismatch sigma; the LO buffer's noise, which the NF estimate leaves out, is
bounded at about +0.05 dB (only its bands near 0, 2 f_LO and 4 f_LO convert, and the
double-balanced quad cancels them by symmetry), so that with D3 the estimate is within about
0.1 dB; device stress at -20 dBm stays as in R10 (cascode VDS at most 0.89 V, CG VGS 0.63 V, quad
VBC 0.47 V); no node floats and no bench depends on a nodeset; the README's and datasheet's figures
for wake-up, S11, power, power-down and NF matched the sign-off table of that time.


Review of the quadrature variant
--------------------------------

The plan of the quadrature variant (architecture, section "Quadrature variant") was reviewed by
reading and hand calculation, twice, before any of it was designed; both runs found the same five
faults. The fixes below are those of the plan, and the runs are those of the variant as built
(schematic blocks with the extracted mixer cores).

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 20 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - Q1
     - bias reused as it is sets 1 mA a side in every CG pair on vg_cg (4 mA for two cores), lifts the LO pair's gate 0.23 V from a 20 uA reference, and the budget left out the IF loads: 12.4 to 13.0 mW against 12 mW
     - binding row missed
     - bias_iq, a file of its own (two more outputs, which a subcircuit parameter cannot add): the CG replica at 1/16 of 0.5 mA, a second 30 uA LO reference, a 20 uA reference for the divider; mote_quad keeps bias unchanged
     - power row of signoff/mote_quad_iq.toml (every supply pin printed), loops on the variant's top, ``make bias_iq_blocks`` for each CG pair's current
     - done: active power 12.08 mW at tt (vdd_lna 3.07, vdd_mix 2.85, vdd_lo 5.78, vdd_bias 0.38 mW; row 14 mW met, the 12 mW goal missed by 0.08 mW), bias loops 93.3 to 93.7 deg, in the clean-clone .ci/run of 2026-12-25 (commit 8ecbdc6), where signoff/mote_quad_iq.toml ended SIGNOFF PASS; CG pairs 0.497 mA a side at tt in the block decks (docs/bias_iq.md)
   * - Q2
     - a 1.2 mA divider into both cores' LO inputs gives 0.26 V p-p a side at 500 ohm, or 0.30 V at 700 ohm with an RC of 98 ps against a 101 ps half period, failing first at ss_cold with a 0.2 V p-p clock
     - binding row missed
     - lo_div at about 2 mA (two 1 mA tails), loads sized for swing against the track pairs' headroom; the divider's swing at the cores' LO pins a row (at least 0.3 V p-p a side)
     - iq at the nominal and half 2 f_LO amplitude at every corner: divider_swing, image_rejection_half_lo; ``make blocks`` (benches/blocks/lo_div.sp)
     - done: lo_div draws 2.1 mA (block deck at tt); swing at the cores' LO pins 0.368 to 0.408 V p-p a side at the nominal clock, image rejection 74.5 to 84.3 dB at half clock, in the clean-clone .ci/run of 2026-12-25 (commit 8ecbdc6), where signoff/mote_quad_iq.toml ended SIGNOFF PASS; the block deck at tt divides down to 0.12 V p-p a side
   * - Q3
     - with the 2 f_LO static the divider runs free: the quads switch with no LO and every bench that wakes with the LO static ends on an RF snapshot
     - false readings in every enabled bench
     - a clock detector: with no clock, keepers take both tails' current equally from the outputs, so the divider sits balanced and still with its current unchanged (docs/notes.md gives the three designs before it)
     - static_clock row in the variant's wake-up bench (divider outputs and both IFs within 1 mV from 1 to 3 us after enable, every corner); the iq bench prints the same figure for its own wake
     - done: static_clock at most 0.0001 mV at every corner in the clean-clone .ci/run of 2026-12-25 (commit 8ecbdc6), where signoff/mote_quad_iq.toml ended SIGNOFF PASS. A first detector that held the tails off made the divider's start move its own bias and the cores' for 200 ns and lose lock at ss_cold with half the clock; docs/notes.md records that and the fix
   * - Q4
     - twenty iq samples on two whole extracted cores at the corners' 10 MHz test IF take 6 to 15 min each, and the receive-from-enable run about 13 min a corner
     - CI time
     - CI samples at a 50 MHz test IF over 40 ns after the woken point; the 10 MHz samples, the image record and the receive run in ``make iq_record``; configurations side by side in ``make signoff``
     - the row image_rejection_samples (``make iq_samples``); ``make iq_record`` (docs/iq.md); each configuration's CI time in the README
     - done: with the samples in CI, the clean-clone .ci/run of 2026-12-25 (commit 8ecbdc6), where signoff/mote_quad_iq.toml ended SIGNOFF PASS, .ci/run took 46.1 min (mote_quad 43.5 min, mote_quad_iq 39.2 min side by side), worst sample 36.2 dB; the sweep then moved to ``make iq_samples`` (benches/iq_samples.toml) and the 10 MHz samples are in ``make iq_record`` (docs/iq.md); in the clean-clone .ci/run after the move (commit 687f9c1, every configuration SIGNOFF PASS) CI took 37.4 min: mote_quad 35.2 min, mote_quad_iq 25.2 min, mixer_core 2.1 min side by side, as the README gives them
   * - Q5
     - step 2 as first planned (PMOS IF input, three polyphase stages, 4 kohm) leaves 0.09 to 0.13 V of VSG on the quad loads and 33.2 to 34.4 dB of rejection at the RC extremes
     - binding row missed in step 2
     - an NMOS or AC-coupled ifamp; four polyphase stages near 10 kohm behind 16 dB of IF gain; the IF pins' row 30 dB, the mixers' ideal-combination row 33 dB
     - step 2's image-rejection row at ifp ifn from 1 to 3 MHz at every corner and sample
     - not built: the polyphase IF stage is step 2, open in signoff/pending (polyphase)
