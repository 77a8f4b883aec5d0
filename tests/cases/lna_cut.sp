* a small LNA with its cascode on the output, and a mixer core with fingers to merge
.subckt lna in out ib vdd vss
XM1 d1 g s1 vss sg13_lv_nmos w=200u l=0.13u ng=100 as=38.6p ad=38.0p ps=242.6u pd=238.0u
XM2 out vdd d1 vss sg13_lv_nmos w=200u l=0.13u ng=100 as=38.6p ad=38.0p ps=242.6u pd=238.0u
Rsh out vdd 500
Cw out vss 20f
.ends lna
.subckt mixer_core a b c vss
X1 a g c vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X2 a g c vss sg13_lv_nmos ad=0.5p pd=3u as=1.7p ps=10u w=5u l=0.13u
X3 c g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X4 a g c vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u
X5 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
C1 a vss 1f
.ends mixer_core
