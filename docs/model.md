# The Verilog-A model

model/mote_quad.va is a behavioural model of the whole front end, from the RF pad to the
differential IF: one compressive nonlinearity, one switching function and a Thevenin IF port.
`make model` compiles it with OpenVAF into build/model/mote_quad.osdi (`openvaf --target_cpu
generic model/mote_quad.va -o build/model/mote_quad.osdi`); `make test` builds it first. No .osdi
is committed.

In ngspice the .osdi is loaded with `osdi build/model/mote_quad.osdi` in .spiceinit (or
`pre_osdi` in a .control block), and an instance line starts with N:

```
N1 rfin lop lon ifp ifn vss mq
.model mq mote_quad gain_db=23.5 iip3_v=0.1 if_noise=20n rin=50 cin=1p rout=180 vcm=1
```

## Ports and parameters

Ports, in order: rfin, lop, lon, ifp, ifn, vss. The model has no supply or enable pins.

| parameter | meaning | unit | default | range |
|---|---|---|---|---|
| gain_db | conversion voltage gain, RF amplitude of v(rfin, vss) to the differential open-circuit IF amplitude v(ifp, ifn) | dB | 23.5 | any |
| iip3_v | input third-order intercept, peak amplitude per tone of v(rfin, vss) | V | 0.1 | (0, inf) |
| if_noise | white noise density of the differential open-circuit IF voltage | V/sqrt(Hz) | 0 | [0, inf) |
| rin | RF port series resistance, rfin to vss | ohm | 50 | (0, inf) |
| cin | RF port series capacitance, rfin to vss | F | 1p | (0, inf) |
| rout | IF port resistance per side | ohm | 180 | (0, inf) |
| vcm | IF output common-mode level | V | 1.0 | any |
| lo_width | differential LO voltage over which the switching function changes sign | V | 0.05 | (0, inf) |

A value outside its range stops ngspice in the model's setup with "Parameter rout is out of
bounds!" and "doAnalyses: 1 errors occurred during initialization detected in routine OSDI
setup_model", exit status 1, and no analysis runs.

## Equations

- RF port: rfin -- rin -- inner node -- cin -- vss, noiseless.
- x = V(rfin, vss); y = (iip3_v/2) tanh(2 x / iip3_v). Its series x - (4/3) x^3 / iip3_v^2 puts
  the two-tone input intercept, where the fundamental and IM3 amplitudes meet, at iip3_v per tone.
- s = tanh(V(lop, lon) / lo_width), a smooth sign of the LO.
- vo = 10^(gain_db/20) (pi/2) y s. Mixing with a square of unit amplitude passes 2/pi of the RF
  amplitude to the IF, so with an ideal square LO the IF amplitude is the gain times the RF amplitude.
- IF port, a Thevenin source through rout on each side:
  I(ifp, vss) = (V(ifp, vss) - vcm - vo/2) / rout and I(ifn, vss) = (V(ifn, vss) - vcm + vo/2) / rout.
- Noise: a white current between ifp and ifn of density if_noise^2 / (2 rout)^2, so the
  differential open-circuit noise density is if_noise, whatever rout.

Everything is a smooth function of the port voltages, as OpenVAF needs; there are no events,
delays or timers.

## Running it

Two settings decide how exact a transient run of the model is, both met while writing the tests
(docs/notes.md, Model):

- The step must resolve the LO crossing, not only the RF. With the board's LO (0.4 V differential,
  40 ps edges) tanh(v / 0.05) turns over in about 5 ps. At a 5 ps maximum step a two-tone IM3 read
  1.3 to 1.5 dB high; at 2 ps it reads within 0.02 dB of the equation. The decks use 2 ps.
- The IF nodes sit at vcm, and Newton accepts an error of reltol x vcm a side: 1 mV at the default
  reltol of 1e-3, against an IF of tens of mV and an IM3 60 dB below it. The decks set
  reltol=1e-6 and vntol=1e-9.

A two-tone run of 1.005 us at a 2 ps step (534150 points) takes 4.4 to 5.3 s on one thread.

## What the tests show

tests/test_model.py runs ngspice on the compiled model at fixed parameters, with the decks in
tests/cases/model_*.sp and the LO of benches/board.sp (lo_src, 2.438 GHz). Figures below come from
`python3 -m pytest -q -s tests/test_model.py` on 2026-12-24, on the model alone (no transistors,
no corner); all 25 tests passed.

| test | condition | result | expected |
|---|---|---|---|
| conversion gain | 1 mV tone at 2.440 GHz, IF open, one 2 MHz period after 5 ns, gain_db 20 | 19.9939 dB | 19.9939 dB: 20 less 0.0052 dB for the LO edges through the tanh and 0.0009 dB of compression |
| gain step | gain_db 26 against 20 | 6.0000 dB | 6 dB |
| LO width | lo_width 0.2 against 0.05 | -0.375 dB | -0.375 dB, from the LO waveform through the tanh |
| two-tone intercept | tones 25 dB below iip3_v, 2.440 and 2.441 GHz, IM3 at 1 and 4 MHz | +0.049 dB (iip3_v 0.1 V), +0.054 dB (0.04 V) | +0.050 dB from the tanh's fifth order; the tests hold 0.5 dB |
| lines | fundamentals and IM3 against the equation's own lines | within 0.05 dB | |
| IM3 slope | 25 and 30 dB below iip3_v = 0.1 V | 2.977 both sides | 2.977 from the equation; the tests hold 3 within 0.1 |
| RF port | .ac at 2.44 GHz, rin 40 ohm, cin 1.2 pF | 40.0000 - 54.3562j ohm | rin + 1/(j w cin) |
| IF port | rout to vss on each side; LO pins swapped | half the open IF; the IF inverted | 0.5; -1 |
| common mode | operating point | vcm, and vcm/2 with rout to vss on each side | |
| noise | .noise at v(ifp, ifn), IF open, 1 kHz to 100 MHz | 20 nV/sqrt(Hz) at rout 180 ohm, 7 nV/sqrt(Hz) at 1 kohm, flat | if_noise |
| range | rout 0 or -180, iip3_v 0 or -0.1, lo_width 0, cin -1p, if_noise -1n | ngspice stops, "Parameter ... is out of bounds" | a failure |
