# Design notes

Each entry is a design failure met while building the circuit, with its cause and the fix.

## LO buffer tail in triode
The first cut of the CML LO buffer drew 1.0 mA instead of 1.5 mA at tt. The pair's gate bias sat only
0.2 V above the tail mirror's gate, and the 20 um pair needed 0.59 V of VGS, so the tail kept 0.1 V of VDS
and left saturation. We widened the pair to 40 um and raised the lift resistor to 11.5 kohm (0.35 V at
30 uA), which leaves the tail about 0.25 V. The mixer-core testbench then read 1.40 mA at tt.
