.subckt lo_div clkp clkn ip in qp qn ib en vdd vss
* Static CML divide-by-2: a master latch (I, ip/in) and a slave latch (Q, qp/qn, 90 deg behind I at
* f_LO) in a loop, clocked in antiphase by the AC-coupled 2 f_LO. These latches, sized for 0.3 V p-p
* into the mixer cores, run free as a ring at a static clock (docs/notes.md); a clock detector then
* turns on keepers that take both tails' current equally from the outputs: a DC state, balanced.
* The tails never switch, so a clock that starts moves neither the divider's current nor its
* output common mode, which the cores' LO inputs would pass to their own bias.
* Figures: benches/blocks/lo_div.sp.
* Fingers: as, ad, ps, pd are per device width, 0.24 um of source and 0.19 um of drain a micron.

* ENABLE BUFFER
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum size, light load on en
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2x n for mobility
Cw1 enb vss 10f  ; wire estimate

* TAIL MIRROR
* 20 uA from ib through the lift resistor into the diode; both tails 50 units (1.0 mA each, 0.93 to
* 0.96 mA at the 0.13 to 0.2 V of VDS that the tails keep). L of 0.5 um for matching of a large ratio.
XRLB ib vm vss rppd w=0.5u l=25u b=0  ; 13 kohm lifts ib 0.26 V above vm: the detector's clock bias, at the clock gates' DC
XMD vm vm vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 unit at 20 uA
XMCV vm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clamp: mirror and detector off with en low
XMTM tm vm vss vss sg13_lv_nmos w=100u l=0.5u ng=25 as=24p ad=19p ps=130u pd=110u  ; master tail, 50 units
XMTS ts vm vss vss sg13_lv_nmos w=100u l=0.5u ng=25 as=24p ad=19p ps=130u pd=110u  ; slave tail, 50 units
Cw2 vm vss 20f  ; wire estimate

* CLOCK BIAS
* The clock gates' DC, vm + 0.26 V as the lift gives it, from a stiff stack of its own: 100 uA (5x)
* through 2.6 kohm into a diode at MD's density, about 3 kohm with 1 pF on it, so that the clock
* coupling's charge settles in a few ns instead of over tens of ns on ib (docs/notes.md).
XMN1 pd vm vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 unit, 20 uA
XMP1 pd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.9p ad=1.5p ps=10.4u pd=8.8u  ; 20 uA diode
XMP5 vc pd vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=8.6p ad=7.6p ps=53.4u pd=43u  ; 5x, 100 uA
XRB vc vcd vss rppd w=1u l=10u b=0  ; 2.6 kohm: vc = vcd + 0.26 V
XMD5 vcd vcd vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.4p ad=1.9p ps=13u pd=11u  ; 5 units, MD's density
XCV vc vss cap_cmim w=25.8u l=25.8u  ; 1 pF holds vc while the clock's coupling settles

* KEEPERS
* With no clock, st lifts these gates to vdd: they take each tail's current from both outputs
* equally and lift the tail node until the clock devices are off. The latches then carry no
* current, the outputs sit balanced at the common mode they keep while dividing, and there is no
* loop left to run free. The tails never switch.
XKM1 ip st tm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.92p ad=1.52p ps=10.4u pd=8.8u  ; half the master's tail
XKM2 in st tm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.92p ad=1.52p ps=10.4u pd=8.8u  ; the other half
XKS1 qp st ts vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.92p ad=1.52p ps=10.4u pd=8.8u  ; half the slave's tail
XKS2 qn st ts vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.92p ad=1.52p ps=10.4u pd=8.8u  ; the other half

* CLOCK DETECTOR
* Followers of both clock phases share r0; with a clock of amplitude a the upper one carries all of
* the sink, so r0 rises by about (a - nUT ln 2)/n. XRTH puts r a threshold (4 uA x 5.5 kohm) below
* the follower of the clock bias alone (rf) while the clock is static. A 0.2 V p-p clock lifts r
* 25 to 35 mV above rf; the keepers let go above about 0.1 V p-p a side.
XCDP clkp dp cap_cmim w=11.5u l=11.5u  ; 0.2 pF against the follower's few fF: the whole clock
XCDN clkn dn cap_cmim w=11.5u l=11.5u
XRDP ib dp vss rppd w=0.5u l=38u b=0  ; 20 kohm to the clock bias: 4 ns, well below the 200 ps period
XRDN ib dn vss rppd w=0.5u l=38u b=0
XMR1 vdd dp r0 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.9p ad=1.5p ps=10.4u pd=8.8u  ; rectifier, weak inversion at 2 to 4 uA
XMR2 vdd dn r0 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.9p ad=1.5p ps=10.4u pd=8.8u  ; rectifier
XCR r0 vss cap_cmim w=8u l=8u  ; 0.1 pF holds the peak over the 40 ps clock edges
XRTH r0 r vss rppd w=0.5u l=10.5u b=0  ; threshold, 5.5 kohm
XMRS r vm vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u  ; 4 uA
XMF vdd ib rf vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.8p ad=3.0p ps=20.8u pd=17.6u  ; reference follower, the rectifiers' density at rest
XMFS rf vm vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u  ; 4 uA, the same device as XMRS
XCF rf vss cap_cmim w=8u l=8u  ; as XCR, so r and rf move alike when ib settles
XMCR r0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clamp: r0 and rf would float with en low
XMCF rf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clamp
XMCDP dp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clamp: the detector's inputs too
XMCDN dn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clamp
* comparator: a PMOS pair, since r and rf sit below the clock bias by a VGS
XMNB pb vm vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u  ; 4 uA
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail bias diode
XMPT ct pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail, 4 uA
XMC1 co r ct vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.9p ad=1.5p ps=10.4u pd=8.8u  ; pair, long for gain: 20 mV moves co rail to rail
XMC2 cm rf ct vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.9p ad=1.5p ps=10.4u pd=8.8u  ; pair
XMM1 cm cm vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mirror load, long for gain
XMM2 co cm vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mirror load
XMPD co enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; co held low with en low (vm is 0 then, so are the tails)
XMIN pr co vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pr: clock present
XMIP pr co vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2x n for mobility
XMSN st pr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; st: no clock
XMSP st pr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2x n for mobility

* CLOCK INPUT
* AC coupled: 1 pF against about 0.2 pF of clock gates, biased from vc
XCCP clkp gcp cap_cmim w=25.8u l=25.8u
XCCN clkn gcn cap_cmim w=25.8u l=25.8u
XRCP vc gcp vss rppd w=0.5u l=2.8u b=0  ; 1.5 kohm: 2 ns with the coupling
XRCN vc gcn vss rppd w=0.5u l=2.8u b=0

* MASTER LATCH, tracks with clkp high; D from the slave, inverted (qn, qp)
* Clock devices wide, so that a 0.2 V p-p clock steers the tail with the pairs' sources low at
* ss_cold; the track side wider (80:60), which gave the most swing. The track pair is narrow: after the cores' 90 fF its
* gates are the largest load on the other latch. The hold pair keeps its state through the half
* period against a track pair fully switched the other way.
XMKT1 xm gcp tm vss sg13_lv_nmos w=80u l=0.13u ng=20 as=19.2p ad=15.2p ps=104u pd=88u  ; clock, track side
XMKH1 hm gcn tm vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.4p ad=11.4p ps=78u pd=66u  ; clock, hold side
XMT1A in qn xm vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.28p ps=15.6u pd=13.2u  ; track pair
XMT1B ip qp xm vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.28p ps=15.6u pd=13.2u  ; track pair
XMH1A in ip hm vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=20.8u pd=17.6u  ; hold pair
XMH1B ip in hm vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=20.8u pd=17.6u  ; hold pair
* 628 ohm (574 at ff_hot): 0.34 V p-p a side at ff_hot from a 0.2 V p-p clock; longer loads leave
* the track pair's sources without headroom at ss_cold (0.20 V at 683 ohm lost lock, docs/notes.md)
XRL1A vdd ip vss rppd w=2u l=4.6u b=0  ; load
XRL1B vdd in vss rppd w=2u l=4.6u b=0  ; load

* SLAVE LATCH, tracks with clkn high; D from the master (ip, in); sized as the master
XMKT2 xs gcn ts vss sg13_lv_nmos w=80u l=0.13u ng=20 as=19.2p ad=15.2p ps=104u pd=88u  ; clock, track side
XMKH2 hs gcp ts vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.4p ad=11.4p ps=78u pd=66u  ; clock, hold side
XMT2A qn ip xs vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.28p ps=15.6u pd=13.2u  ; track pair
XMT2B qp in xs vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.28p ps=15.6u pd=13.2u  ; track pair
XMH2A qn qp hs vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=20.8u pd=17.6u  ; hold pair
XMH2B qp qn hs vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=20.8u pd=17.6u  ; hold pair
XRL2A vdd qp vss rppd w=2u l=4.6u b=0  ; load
XRL2B vdd qn vss rppd w=2u l=4.6u b=0  ; load

Cw3 ip vss 20f  ; wire estimate, output to the core
Cw4 in vss 20f  ; wire estimate
Cw5 qp vss 20f  ; wire estimate
Cw6 qn vss 20f  ; wire estimate

.ends lo_div
