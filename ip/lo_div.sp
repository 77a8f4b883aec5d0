.subckt lo_div clkp clkn ip in qp qn ib en vdd vss
+ WDI=2u WT=100u NGT=25 LLIFT=25u WK=80u NGK=20 WKH=60u NGKH=12 WD=12u NGD=3 WH=16u NGH=4 LH=0.13u
+ WR=2u LR=5u WC=25.8u

* ENABLE BUFFER
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum size, light load on en
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2x n for mobility
Cw1 enb vss 10f  ; wire estimate

* TAIL MIRROR
* ib of 20 uA; RLB lifts the clock gates' bias above the mirror so each tail keeps its VDS
XRLB ib vm vss rppd w=0.5u l={LLIFT} b=0  ; lift resistor
XMD vm vm vss vss sg13_lv_nmos w={WDI} l=0.5u ng=1 as=1p ad=1p ps=6u pd=6u  ; 1 unit at 20 uA
XMCV vm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clamp: tails off with en low
XMTM tm vtg vss vss sg13_lv_nmos w={WT} l=0.5u ng={NGT} as={WT*0.24p/1u} ad={WT*0.19p/1u} ps={WT*1.3} pd={WT*1.1}  ; master tail
XMTS ts vtg vss vss sg13_lv_nmos w={WT} l=0.5u ng={NGT} as={WT*0.24p/1u} ad={WT*0.19p/1u} ps={WT*1.3} pd={WT*1.1}  ; slave tail
Cw2 vm vss 20f  ; wire estimate
XMPS vm pr vtg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail gates follow the mirror with a clock present
XMST vtg st vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; and are held off without one

* CLOCK DETECTOR
* Followers of both clock phases share r; with a clock of amplitude a the upper one carries all of
* the sink, so r rises by about a - nUT ln 2. RTH puts r a threshold (4 uA x 5.5 kohm) below the
* follower of the bias alone (rf) while the clock is static.
XCDP clkp dp cap_cmim w=11.5u l=11.5u  ; 0.2 pF against 2u x 0.5u of gate: the whole clock
XCDN clkn dn cap_cmim w=11.5u l=11.5u
XRDP ib dp vss rppd w=0.5u l=38u b=0  ; 20 kohm to the clock bias: 4 ns
XRDN ib dn vss rppd w=0.5u l=38u b=0
XMR1 vdd dp r0 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.9p ad=1.5p ps=10.4u pd=8.8u  ; rectifier, weak inversion at 2 uA
XMR2 vdd dn r0 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.9p ad=1.5p ps=10.4u pd=8.8u  ; rectifier
XRTH r0 r vss rppd w=0.5u l=10.5u b=0  ; threshold, 5.5 kohm
XMRS r vm vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u  ; 4 uA
XCR r0 vss cap_cmim w=8u l=8u  ; holds the peak over the clock edges
XMF vdd ib rf vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.8p ad=3.0p ps=20.8u pd=17.6u  ; reference follower, the density of the rectifiers at rest
XMFS rf vm vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u  ; 4 uA, as XMRS
XCF rf vss cap_cmim w=8u l=8u
* comparator: PMOS pair, since r and rf sit a threshold below the clock bias
XMNB pb vm vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u  ; 4 uA
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail bias diode
XMPT ct pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail, 4 uA
XMC1 co r ct vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.9p ad=1.5p ps=10.4u pd=8.8u  ; pair, long for gain
XMC2 cm rf ct vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.9p ad=1.5p ps=10.4u pd=8.8u  ; pair
XMM1 cm cm vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mirror load, long for gain
XMM2 co cm vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mirror load
XMPD co enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; co defined low with en low (vm is 0 then, so are the tails)
XMIN pr co vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pr: clock present
XMIP pr co vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN st pr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; st: no clock
XMSP st pr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CLOCK INPUT
* AC coupled: 1 pF against the gates' 0.1 pF, 5 kohm of bias from ib: 5 ns
XCCP clkp gcp cap_cmim w={WC} l={WC}
XCCN clkn gcn cap_cmim w={WC} l={WC}
XRCP ib gcp vss rppd w=0.5u l=9.3u b=0
XRCN ib gcn vss rppd w=0.5u l=9.3u b=0

* MASTER LATCH, tracks with clkp high; D from the slave, inverted (qn, qp)
XMKT1 xm gcp tm vss sg13_lv_nmos w={WK} l=0.13u ng={NGK} as={WK*0.24p/1u} ad={WK*0.19p/1u} ps={WK*1.3} pd={WK*1.1}  ; clock, track side
XMKH1 hm gcn tm vss sg13_lv_nmos w={WKH} l=0.13u ng={NGKH} as={WKH*0.24p/1u} ad={WKH*0.19p/1u} ps={WKH*1.3} pd={WKH*1.1}  ; clock, hold side
XMT1A in qn xm vss sg13_lv_nmos w={WD} l=0.13u ng={NGD} as={WD*0.24p/1u} ad={WD*0.19p/1u} ps={WD*1.3} pd={WD*1.1}  ; track pair
XMT1B ip qp xm vss sg13_lv_nmos w={WD} l=0.13u ng={NGD} as={WD*0.24p/1u} ad={WD*0.19p/1u} ps={WD*1.3} pd={WD*1.1}  ; track pair
XMH1A in ip hm vss sg13_lv_nmos w={WH} l={LH} ng={NGH} as={WH*0.24p/1u} ad={WH*0.19p/1u} ps={WH*1.3} pd={WH*1.1}  ; hold pair
XMH1B ip in hm vss sg13_lv_nmos w={WH} l={LH} ng={NGH} as={WH*0.24p/1u} ad={WH*0.19p/1u} ps={WH*1.3} pd={WH*1.1}  ; hold pair
XRL1A vdd ip vss rppd w={WR} l={LR} b=0  ; load
XRL1B vdd in vss rppd w={WR} l={LR} b=0  ; load

* SLAVE LATCH, tracks with clkn high; D from the master (ip, in)
XMKT2 xs gcn ts vss sg13_lv_nmos w={WK} l=0.13u ng={NGK} as={WK*0.24p/1u} ad={WK*0.19p/1u} ps={WK*1.3} pd={WK*1.1}  ; clock, track side
XMKH2 hs gcp ts vss sg13_lv_nmos w={WKH} l=0.13u ng={NGKH} as={WKH*0.24p/1u} ad={WKH*0.19p/1u} ps={WKH*1.3} pd={WKH*1.1}  ; clock, hold side
XMT2A qn ip xs vss sg13_lv_nmos w={WD} l=0.13u ng={NGD} as={WD*0.24p/1u} ad={WD*0.19p/1u} ps={WD*1.3} pd={WD*1.1}  ; track pair
XMT2B qp in xs vss sg13_lv_nmos w={WD} l=0.13u ng={NGD} as={WD*0.24p/1u} ad={WD*0.19p/1u} ps={WD*1.3} pd={WD*1.1}  ; track pair
XMH2A qn qp hs vss sg13_lv_nmos w={WH} l={LH} ng={NGH} as={WH*0.24p/1u} ad={WH*0.19p/1u} ps={WH*1.3} pd={WH*1.1}  ; hold pair
XMH2B qp qn hs vss sg13_lv_nmos w={WH} l={LH} ng={NGH} as={WH*0.24p/1u} ad={WH*0.19p/1u} ps={WH*1.3} pd={WH*1.1}  ; hold pair
XRL2A vdd qp vss rppd w={WR} l={LR} b=0  ; load
XRL2B vdd qn vss rppd w={WR} l={LR} b=0  ; load

Cw3 ip vss 20f  ; wire estimate, output to the core
Cw4 in vss 20f  ; wire estimate
Cw5 qp vss 20f  ; wire estimate
Cw6 qn vss 20f  ; wire estimate

.ends lo_div
