* mixer_core as an extraction names it: devices renumbered, each quad device split in two cells
.subckt mixer_core sp sn ifp ifn lop lon vg vbp vbn ib en_mix vdd_mix vdd_lo vss
X0 sn g4 e4 vss sg13_lv_nmos w=160u l=0.13u ng=32
X1 e3 g3 sp vss sg13_lv_nmos w=160u l=0.13u ng=32
X2 g3 sn cap_cmim w=36.5u l=36.5u
X3 g4 sp cap_cmim w=36.5u l=36.5u
X4 vg g3 vss rppd w=0.5u l=9.3u
X5 vg g4 vss rppd w=0.5u l=9.3u
X6 ifn bp e4 vss npn13g2 nx=4
X7 ifp bn e4 vss npn13g2 nx=4
X8 ifp bp e3 vss npn13g2 nx=4
X9 ifn bn e3 vss npn13g2 nx=4
X10 ifp bp e3 vss npn13g2 nx=4
X11 ifn bn e3 vss npn13g2 nx=4
X12 ifn bp e4 vss npn13g2 nx=4
X13 ifp bn e4 vss npn13g2 nx=4
X14 vbp bp vss rppd w=0.5u l=3.6u
X15 vbn bn vss rppd w=0.5u l=3.6u
X16 bp lobp cap_cmim w=18.2u l=18.2u
X17 bn lobn cap_cmim w=18.2u l=18.2u
X18 hdr ifp vss rppd w=4u l=2.5u
X19 hdr ifn vss rppd w=4u l=2.5u
X20 hdr hdrg vdd_mix vdd_mix sg13_lv_pmos w=240u l=0.13u ng=48
X21 hdrg en_mix vss vss sg13_lv_nmos w=1u l=0.13u ng=1
X22 lobn lop tail vss sg13_lv_nmos w=40u l=0.13u ng=8
X23 lobp lon tail vss sg13_lv_nmos w=40u l=0.13u ng=8
X24 vdd_lo lobn vss rppd w=4u l=2.8u
X25 vdd_lo lobp vss rppd w=4u l=2.8u
X26 tail ib vss vss sg13_lv_nmos w=100u l=0.5u ng=50
C0 ifp vss 12f
C1 bp vss 8f
.ends mixer_core
