# Design review

The plan was reviewed twice by reading, against the specification, before the circuits were built.
Each finding below names its failing case, how severe it is, what was changed, and the test or run
that now covers it. Status is what the latest runs show, each naming its run.

## First review

| # | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | enable low at 1.26 V, 85 C: vdd_mix feeds the 20 kohm bench loads through RL, 125 uA against 5 uA | binding row missed | PMOS header (240 um, under 10 ohm) above RL1 and RL2 in mixer_core, off with en_mix; its drop is in the headroom stack | powerdown row at every corner, each supply pin printed | built, met at tt, ss_cold and ff_hot |
| R2 | a PULSE LO stores a rail on the coupling capacitors, so the bases sit 0.1 to 0.2 V high for tens of ns and base_bias, vbc, offset and leakage read start-up | false readings | LO sources start at their common midpoint (lo_src in benches/board.sp); windows open after the coupling constants (Rb Cc 1 ns, LO input 5 ns); every LO-driven bench prints its drift against the window before | tests/test_board.py checks the LO shape; gain prints gain_first_db, receive gain_window_before_db, quiescent vb_drift_mv and if_offset_drift_mv | built |
| R3 | ff_hot: the 50 ohm source's noise is taken at 358 K, so a true 8.7 dB NF reads 7.9 dB | false pass | the source resistor is held at 290 K and the IF term uses T0 = 290 K | attenuator test at 85 C in tests/test_noise.py | built |
| R4 | the model cascade counts the tank's circulating current twice: model gain 12 to 17 dB high | false model | both block runs cut at the cascode drain current | model bench, with the model | done: both block runs cut by a 0 V source at the cascode's drain (measure/model_bench.py); the cascade matches the whole chain within 0.006 dB at all three corners (clean-clone sign-off run, 2026-12-24); tests/test_cascade_tank.py shows the cut on a known tank, and the tank's current reading more than 3 times high |
| R5 | bcs resistors, lower wT and CG gm at ff_hot take the gain below 20 dB | binding row missed | LNA and CG currents are PTAT over an rppd resistor, so gm RL holds over resistor corners; gain budgeted per corner | gain and function rows at every corner | built; gain 22.9 to 23.4 dB over the three corners on the extracted core (clean-clone sign-off run of 2026-12-24), 21.5 to 25.0 dB at the crossings |
| R6 | Lg of 9 nH with Q 2.5 to 3.5 is not reachable without detuning S11 or adding an on-chip coil | binding row at risk | input network of Q 1.5 to 2.5 with Lg 9.5 nH off chip, Ls 1.2 nH, 1 pF DC block | s11 row at every corner | built, met |
| R7 | 0.5 mA per CG side clips at -37 dBm per tone, so a usual two-tone level reads a poor IIP3 | false reading | 1.0 mA per side, two-tone at most -45 dBm per tone with the IM3 slope printed | model bench | done: 1.0 mA a side; tones at -45 and -50 dBm, the IM3 slope printed for both products at every corner: within 3 +- 0.3 except the mixer's at ff_hot (2.57 and 3.42, products near the transient's floor), docs/model.md |
| R8 | a constant base-bias offset leaves the CG pair 11 mV from saturation at 85 C | gain and linearity loss | PTAT offset in vbq from a ratio of rppd resistors; vg_cg from a replica at the CG's own VDS | `make headroom` prints cg_sat_margin_mv from device probes on the schematic core; quiescent prints the pair's VDS from node voltages (cg_vds_min_mv), which also holds on the extracted core | built, 33.9 mV or more at all three corners (headroom run of 2026-12-24) |
| R9 | fast-settle switches without a timer either stay closed or open while the bias still moves | wake-up row missed | RC timer of about 0.4 us in bias; iref held in a dummy diode while disabled; wake-up judged against an enabled operating point in the same deck | wakeup prints timer_us and settle_us at every corner | built, met |
| R10 | -20 dBm in band saturates the quad at ss_cold, unseen by the vbc row | overload unseen | the vbc row stays the headroom statement; an overload record at -30 and -20 dBm; a low-gain mode is the first mode beyond the specification | `make overload` (measure/overload.py, tests/test_overload.py), record docs/overload.md | built; run of 2026-12-24 at ss_cold on the extracted core: VBC 0.226 V at -30 dBm and 0.523 V at -20 dBm, as R10 expects; no compression (gain expands 0.04 and 0.42 dB); low-gain mode not built |

## Second review

| # | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| S1 | a 20 uA bias branch still 10 % low at 1 us moves the 0.3 mA vdd_bias pin by only 0.7 %, so a 1 % band on the pin passes | false pass of the wake-up row | the wakeup bench saves the current of every device in bias beside the four supply pins and holds each to 1 % of its own enabled value (0.1 uA floor for branches that end off) | wakeup settle_us over 63 branches; tests/test_settle.py shows the hidden branch caught | built, met |

## Review of the built circuit

| # | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| B1 | tt and ss with bcs passives at 1.14 V and -20 C: s11 and quiescent lost the enabled operating point ("trouble with xq1"), because the nodeset and gmin=1e-11 had been tuned on the three corners | bench fails at a crossing | the nodeset file and the gmin option are gone; every enabled bench (gain, s11, quiescent, stability, headroom, nf, loops) first wakes its own circuit from the power-down point with the LO static (measure/enabled.py) and starts from a .nodeset of every node of that run, and fails if the operating point still needs gmin or source stepping; the wake-up bench takes its enabled reference from a supply ramp with the enable high instead, so that the reference never comes from the enable path it judges; power-down clamps on e3, e4 and the LO tail leave no node floating with the chain off | tests/test_enabled.py; `make crossings` (docs/crossings.md); quiescent at tt over 20 mismatch samples, where plain Newton had lost 3 | built |
| B2 | no row judged the bias loops: the 5 pF moved from vg_cg to nc takes the CG replica loop from 98 to 41 to 45 deg | instability unseen | locked row bias_loops, the smaller phase margin of the two loops at every corner; the loops bench breaks the folding PMOS drain (MFO, which every path into vg_cg shares) and the shunt npn base (QR) with Tian probes in an AC run of the whole enabled chain, woken by the same enable step and .nodeset as the other enabled benches | loops at tt, ss_cold and ff_hot and at the five crossings; tests/test_loops.py; fault tests/faults/folding_pmos_length.patch (MFO 5 um long: 39.0, 45.5, 32.1 deg) caught by spec:bias_loops | built, met: CG loop 97.3 to 100.0 deg, vbq loop 90.9 to 92.4 deg |
| B3 | the gain over the on-chip pad node reads 10 to 14 dB, against 20 to 26 dB from the source's available amplitude | misread reference | none to the rows; the gain bench prints gain_pad_db beside gain_db | gain bench; the datasheet states the reference plane | gain_pad_db printed; docs/datasheet.md states the reference plane once and plots gain_pad_db beside the gain over the band (make datasheet, 2026-12-24) |
| B4 | the README claimed a wake-up under half a microsecond, while ff with wcs passives at 1.26 V and 85 C reads 0.60 us | claim wider than its runs | claims name the corners and runs they come from | README and docs/datasheet.md | done: each wake-up figure names its run and corners |
