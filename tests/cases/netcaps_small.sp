* an extraction as Magic writes it: wire capacitors in either node order, SI suffixes, one on a single net
.subckt core bp bn e3 e4 ifp vss
X0 ifp bp e3 vss npn13g2 nx=8
X1 ifp bn e4 vss npn13g2 nx=8
Cw0 bp bn 2e-15
Cw1 bn bp 1f
Cw2 bp vss 10f
Cw3 bn vss 12.5e-15
Cw4 e3 e4 0.5f
Cw5 e3 vss 20f
Cw6 vss e4 24f
Cw7 bp e3 1.5f
Cw8 bp bp 3f
C9 e4 bn 0.25f
Rfloat0 net_1 0 1e15
.ends core
