.subckt lo_div clkp clkn ip in qp qn ib en vdd vss
+ WDI=2u WT=96u NGT=24 LLIFT=30u LDL=5u WK=60u NGK=12 WKH=60u NGKH=12 WD=12u NGD=3 WH=16u NGH=4 LH=0.13u
+ WR=2u LR=5u WC=25.8u

* ENABLE BUFFER
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum size, light load on en
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2x n for mobility
Cw1 enb vss 10f  ; wire estimate

* TAIL MIRROR
* ib of 20 uA; RLB lifts the clock gates' bias above the mirror so each tail keeps its VDS
XRDL ib bt vss rppd w=0.5u l={LDL} b=0  ; hold gates above track gates
XRLB bt vm vss rppd w=0.5u l={LLIFT} b=0  ; lift resistor
XMD vm vm vss vss sg13_lv_nmos w={WDI} l=0.5u ng=1 as=1p ad=1p ps=6u pd=6u  ; 1 unit at 20 uA
XMCV vm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clamp: tails off with en low
XMTM tm vm vss vss sg13_lv_nmos w={WT} l=0.5u ng={NGT} as={WT*0.24p/1u} ad={WT*0.19p/1u} ps={WT*1.3} pd={WT*1.1}  ; master tail
XMTS ts vm vss vss sg13_lv_nmos w={WT} l=0.5u ng={NGT} as={WT*0.24p/1u} ad={WT*0.19p/1u} ps={WT*1.3} pd={WT*1.1}  ; slave tail
Cw2 vm vss 20f  ; wire estimate

* CLOCK INPUT
* AC coupled: 1 pF against the gates' 0.1 pF, 5 kohm of bias from ib: 5 ns
XCPT clkp gcp cap_cmim w={WC} l={WC}
XCNT clkn gcn cap_cmim w={WC} l={WC}
XCPH clkp gph cap_cmim w={WC} l={WC}
XCNH clkn gnh cap_cmim w={WC} l={WC}
XRPT bt gcp vss rppd w=0.5u l=9.3u b=0
XRNT bt gcn vss rppd w=0.5u l=9.3u b=0
XRPH ib gph vss rppd w=0.5u l=9.3u b=0
XRNH ib gnh vss rppd w=0.5u l=9.3u b=0

* MASTER LATCH, tracks with clkp high; D from the slave, inverted (qn, qp)
XMKT1 xm gcp tm vss sg13_lv_nmos w={WK} l=0.13u ng={NGK} as={WK*0.24p/1u} ad={WK*0.19p/1u} ps={WK*1.3} pd={WK*1.1}  ; clock, track side
XMKH1 hm gnh tm vss sg13_lv_nmos w={WKH} l=0.13u ng={NGKH} as={WKH*0.24p/1u} ad={WKH*0.19p/1u} ps={WKH*1.3} pd={WKH*1.1}  ; clock, hold side
XMT1A in qn xm vss sg13_lv_nmos w={WD} l=0.13u ng={NGD} as={WD*0.24p/1u} ad={WD*0.19p/1u} ps={WD*1.3} pd={WD*1.1}  ; track pair
XMT1B ip qp xm vss sg13_lv_nmos w={WD} l=0.13u ng={NGD} as={WD*0.24p/1u} ad={WD*0.19p/1u} ps={WD*1.3} pd={WD*1.1}  ; track pair
XMH1A in ip hm vss sg13_lv_nmos w={WH} l={LH} ng={NGH} as={WH*0.24p/1u} ad={WH*0.19p/1u} ps={WH*1.3} pd={WH*1.1}  ; hold pair
XMH1B ip in hm vss sg13_lv_nmos w={WH} l={LH} ng={NGH} as={WH*0.24p/1u} ad={WH*0.19p/1u} ps={WH*1.3} pd={WH*1.1}  ; hold pair
XRL1A vdd ip vss rppd w={WR} l={LR} b=0  ; load
XRL1B vdd in vss rppd w={WR} l={LR} b=0  ; load

* SLAVE LATCH, tracks with clkn high; D from the master (ip, in)
XMKT2 xs gcn ts vss sg13_lv_nmos w={WK} l=0.13u ng={NGK} as={WK*0.24p/1u} ad={WK*0.19p/1u} ps={WK*1.3} pd={WK*1.1}  ; clock, track side
XMKH2 hs gph ts vss sg13_lv_nmos w={WKH} l=0.13u ng={NGKH} as={WKH*0.24p/1u} ad={WKH*0.19p/1u} ps={WKH*1.3} pd={WKH*1.1}  ; clock, hold side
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
