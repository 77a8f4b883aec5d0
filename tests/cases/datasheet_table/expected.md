<!-- results table: written by measure/datasheet_table.py, do not edit by hand -->

| Row | Limit | tt | ss_cold | ff_hot | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| conversion voltage gain | 20 to 26 | 23.25 | 22.5 | 23.75 | dB | schematic blocks, extracted core | met |
| DSB noise figure estimate at 1 MHz IF | at most 8 | 2.125 | 1.75 | 9.25 | dB | schematic blocks, extracted core | missed |
| two-tone IIP3 at 2 MHz IF | at least -20 | not measured | not measured | not measured | dBm | model | not measured |
| active power, LO running | at most 10 | 7.75 | n/a | n/a | mW | schematic blocks, extracted core | met |
| supply current with enable low, 85 C | at most 5 | 0.25 | 0.0375 | 1.5 | uA | schematic blocks, extracted core | met |
| DSB noise figure estimate at 1 MHz IF | at most 6.5 (stretch) | 2.125 | 1.75 | 9.25 | dB | schematic blocks, extracted core | missed (stretch) |
| untrimmed IF DC offset, sigma of 20 mismatch samples | no limit (stretch) | 2.25 (sigma of 20 samples) | n/a | n/a | mV | schematic blocks, extracted core | measured (stretch) |

Run: `signoff run signoff/mote_quad.toml` on 2026-12-24, configuration mote_quad, verdict OPEN. n/a marks a corner at which the specification does not set the row.

<!-- end of results table -->
