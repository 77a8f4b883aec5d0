# The quadrature variant's record (make iq_record)

`make iq_record` runs benches/iq_record.toml at tt with signoff (`signoff run
benches/iq_record.toml -j IQ_RECORD_JOBS -D iq_parts=ip`), outside CI. Its rows follow
signoff/mote_quad_iq.limits.toml. Every run below is the variant with the extracted mixer cores
and the other blocks as schematics, from one run of `make iq_record IQ_RECORD_JOBS=4` on
2026-12-25, at commit 8ecbdc6 (the divider as it stands), on the same machine as other
simulations; its verdict is in the last section.

## Mismatch samples at the corners' 10 MHz test IF

The iq bench with `--record`: each of the 20 fixed-seed samples woken from power-down with the
2 f_LO static, then the 2 f_LO running through lo_div and a -60 dBm tone at f_LO + 10 MHz, two IF
periods (200 ns), the second projected, both cores read whole (each finger with its own draw). The
seeds are those of the 50 MHz sweep of `make iq_samples`, the row that CI held until the clean-clone
.ci/run of the same commit.

| sample | gain I (dB) | gain Q (dB) | gain error (dB) | phase error (deg) | image rejection (dB) |
|---|---|---|---|---|---|
| 1 | 17.06 | 17.08 | +0.017 | +1.07 | 40.5 |
| 2 | 18.68 | 18.75 | +0.067 | -1.48 | 37.4 |
| 3 | 18.90 | 18.93 | +0.035 | -1.27 | 39.0 |
| 4 | 18.90 | 18.86 | -0.040 | -0.61 | 44.7 |
| 5 | 17.96 | 17.97 | +0.017 | +1.38 | 38.3 |
| 6 | 17.96 | 18.08 | +0.113 | +0.42 | 42.5 |
| 7 | 18.79 | 18.94 | +0.154 | -0.57 | 39.8 |
| 8 | 18.16 | 18.16 | +0.002 | -1.08 | 40.5 |
| 9 | 17.94 | 18.02 | +0.081 | +0.86 | 41.1 |
| 10 | 18.44 | 18.58 | +0.139 | +0.28 | 41.5 |
| 11 | 17.82 | 17.71 | -0.110 | -0.24 | 43.5 |
| 12 | 17.50 | 17.62 | +0.126 | +0.65 | 40.7 |
| 13 | 19.07 | 18.96 | -0.111 | -0.58 | 41.7 |
| 14 | 17.65 | 17.79 | +0.140 | -0.41 | 41.1 |
| 15 | 18.43 | 18.38 | -0.056 | +0.36 | 47.0 |
| 16 | 18.43 | 18.49 | +0.060 | +1.09 | 39.9 |
| 17 | 18.11 | 18.18 | +0.070 | +0.21 | 47.1 |
| 18 | 17.95 | 17.98 | +0.024 | +1.05 | 40.7 |
| 19 | 17.72 | 17.68 | -0.039 | -0.27 | 49.9 |
| 20 | 17.76 | 17.73 | -0.032 | -1.77 | 36.2 |

Row image_rejection_samples_10mhz: at least 33 dB at every sample; worst 36.17 dB (sample 20).
Over the 20 samples the gain error is +0.033 dB on average with a sigma of 0.081 dB (largest 0.154
dB, sample 7) and the phase error -0.05 deg with a sigma of 0.93 deg (largest 1.77 deg, sample 20):
the phase error, the divider's and the LO buffers' mismatch, sets the rejection. The same seeds at
the 50 MHz test IF over 40 ns (that clean-clone run's row image_rejection_samples) read within 3.1
dB of these, sample by sample, and within 1.3 dB where the rejection is under 40 dB; the worst
sample there was sample 2 at 36.18 dB (37.43 dB here) and sample 20 read 36.20 dB.

## Image record

measure/iq_record.py: the iq bench's circuit at tt, woken the same way, run twice with a -60 dBm
tone at f_LO + 2 MHz (the channel) and at f_LO - 2 MHz (its image), two IF periods each, the second
projected, the cores' fingers merged; each run's I and Q combined ideally afterwards, Y = P_I - j P_Q,
and the rejection read as the ratio of the two combined outputs.

| figure | value |
|---|---|
| gain of the I and Q paths, channel run (dB) | 18.118, 18.118 |
| the same, image run (dB) | 18.126, 18.126 |
| combined output, channel (dB, from the source's available amplitude) | 24.139 |
| combined output, image (dB) | -110.2 |
| image rejection measured, row image_record (at least 33 dB) | 134.3 dB |
| the iq bench's formula from the channel run's gain ratio and phase error | 133.7 dB |
| difference, row image_record_agreement (at most 1 dB) | 0.60 dB |

At tt the schematic is symmetric and the cores identical, so the divider's quadrature is all that
is left: a phase error of 2e-5 deg, and an image output 134 dB below the channel's, about 1 nV at the combined
output, which is near the transient's own error. The agreement of 0.60 dB therefore holds at a level far above any
die's; the comparison that matters near the rows' 33 to 45 dB was made with the Q outputs of an
exact behavioural divider delayed by about a degree (docs/notes.md, "The image record at an image
rejection far above the row reads the transient, not the circuit"): 45.725 dB measured against
45.734 dB from the formula. The iq bench reads 88.5 dB at tt at its 10 MHz test IF (README); at such levels both figures
say only that the symmetric schematic leaves no quadrature error of note. Neither is a figure for
a real die, which the samples above give.

## Receiving from enable

benches/mote_quad_iq/receive.sp through `python3 -m measure.enabled receive --plain --merged --top
mote_quad_iq`: the enable rises at t = 0 with the 2 f_LO and a -60 dBm channel tone at f_LO + 2 MHz
already running, 1.5 us at a 5 ps step, cores' fingers merged; both IFs projected over 1.0 to
1.5 us, one IF period.

| figure | value | row |
|---|---|---|
| gain of the I path (dB) | 18.118 | receive_gain_i, 14 to 21 |
| gain of the Q path (dB) | 18.118 | receive_gain_q, 14 to 21 |
| the same over the IF period before the window, I and Q (dB) | 18.1185, 18.1185 | |
| drift of each IF's mean across the window, I and Q (mV) | 0.000004, -0.000014 | |
| gain error (dB), phase error (deg) | -0.00001, 0.00002 | |
| image rejection of the ideal combination (dB) | 123.9 | receive_image_rejection, at least 33 |

The variant receives from enable as from the iq bench's woken point: 18.12 dB a path against
18.10 dB in the iq bench at its 10 MHz test IF, with the window already settled to 0.0002 dB.

## Verdict

The run ended SIGNOFF PASS: 6 of 6 rows met (spec 7508 s with four runs at a time, beside both
clean-clone CI runs of that evening on the same machine). Its rows are those of benches/iq_record.toml: the 10 MHz
samples, image_record, image_record_agreement and the three receive rows.
