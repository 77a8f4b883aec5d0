.subckt mixer_core sp sn ifp ifn lop lon vg vbp vbn ib en_mix vdd_mix vdd_lo vss
* cg pair
XM3 e3 g3 sp vss sg13_lv_nmos w=160u l=0.13u ng=32
+ as=31.9p ad=30.4p ps=182.8u pd=172.2u
XM4 e4 g4 sn vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XCX3 g3 sn cap_cmim w=36.5u l=36.5u
XCX4 g4 sp cap_cmim w=36.5u l=36.5u
XRG3 vg g3 vss rppd w=0.5u l=9.3u      ; gate feed
XRG4 vg g4 vss rppd w=0.5u l=9.3u
* quad, bases fed through two resistors in series on one side
XQ1 cp qa e3 vss npn13G2 Nx=8
XQ2 cn qb e3 vss npn13G2 Nx=8
XQ3 cp qb e4 vss npn13G2 Nx=8
XQ4 cn qa e4 vss npn13G2 Nx=8
XRA1 vbn mid vss rppd w=0.5u l=1.8u
XRA2 mid qa vss rppd w=0.5u l=1.8u
XRB vbp qb vss rppd w=0.5u l=3.6u
XCCA qa loa cap_cmim w=18.2u l=18.2u
XCCB qb lob cap_cmim w=18.2u l=18.2u
* loads and header
XRL1 hdr cp vss rppd w=4u l=2.5u
XRL2 hdr cn vss rppd w=4u l=2.5u
Rifp cp ifp 1m  $ port strap
Rifn cn ifn 1m
XMH hdr hdrg vdd_mix vdd_mix sg13_lv_pmos w=240u l=0.13u ng=48
XMHN hdrg en_mix vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* lo buffer
XML1 loa lop tail vss sg13_lv_nmos w=40u l=0.13u ng=8
XML2 lob lon tail vss sg13_lv_nmos w=40u l=0.13u ng=8
XRLO1 vdd_lo loa vss rppd w=4u l=2.8u
XRLO2 vdd_lo lob vss rppd w=4u l=2.8u
XMT tail ib vss vss sg13_lv_nmos w=100u l=0.5u ng=50
Ctail tail vss 30f  $ wire estimate
.ends mixer_core
