* BOARD AND BENCH PARTS
* Shared by every deck: the bench side of each port, never part of the IP.

* off-chip gate inductor, Q 30 at 2.44 GHz
.subckt board_lg a b lg=9.5n
L1 a m {lg}
R1 m b {2*3.14159265*2.44e9*lg/30}
.ends board_lg

* supply feed: bond and board trace
.subckt supply_feed src pin
L1 src m 1n
R1 m pin 0.5
.ends supply_feed

* IF load of the next stage, each side to vss
.subckt if_load p n vss
R1 p vss 20k
C1 p vss 2p
R2 n vss 20k
C2 n vss 2p
.ends if_load

* 10 uA reference with its output impedance
.subckt iref_src out vss on=1
I1 vss out dc {10u*on}
R1 out vss 10Meg
C1 out vss 2p
.ends iref_src

* differential LO: 0.4 V p-p square per side, 40 ps edges, 50 ohm per side;
* both sides start at the common midpoint so the operating point holds the running mean
.subckt lo_src lop lon vss flo=2.438e9 vmid=0.6 vamp=0.2
.param tlo={1/flo} te=20p
Vp p vss pwl(0 {vmid} {te} {vmid+vamp} {tlo/2-te} {vmid+vamp} {tlo/2+te} {vmid-vamp} {tlo-te} {vmid-vamp} {tlo+te} {vmid+vamp}) r={te}
Vn n vss pwl(0 {vmid} {te} {vmid-vamp} {tlo/2-te} {vmid-vamp} {tlo/2+te} {vmid+vamp} {tlo-te} {vmid+vamp} {tlo+te} {vmid-vamp}) r={te}
Rp p lop 50
Rn n lon 50
.ends lo_src

* static LO at the midpoint, through the same 50 ohm
.subckt lo_static lop lon vss vmid=0.6
V1 m vss {vmid}
Rp m lop 50
Rn m lon 50
.ends lo_static
