* BOARD AND BENCH PARTS
* Shared by every deck: the bench side of each port, never part of the IP.

* off-chip gate inductor, Q 30 at 2.44 GHz
.subckt board_lg a b lg=9.5n
L1 a m {lg}
R1 m b {2*3.14159265*2.44e9*lg/30}
.ends board_lg

* one source a supply pin, each through its bond and board trace (1 nH, 0.5 ohm);
* PWL so that a bench can ramp them, and probed as i(v.xsup.vlna) and so on
.subckt supplies vdd_lna vdd_mix vdd_lo vdd_bias vss
Vlna slna vss pwl(0 {vdd} 1 {vdd})
Vmix smix vss pwl(0 {vdd} 1 {vdd})
Vlo slo vss pwl(0 {vdd} 1 {vdd})
Vbias sbias vss pwl(0 {vdd} 1 {vdd})
L1 slna m1 1n
R1 m1 vdd_lna 0.5
L2 smix m2 1n
R2 m2 vdd_mix 0.5
L3 slo m3 1n
R3 m3 vdd_lo 0.5
L4 sbias m4 1n
R4 m4 vdd_bias 0.5
.ends supplies

* IF load of the next stage, each side to vss
.subckt if_load p n vss
R1 p vss 20k
C1 p vss 2p
R2 n vss 20k
C2 n vss 2p
.ends if_load

* 10 uA reference with its output impedance
.subckt iref_src out vss on=1
I1 vss out pwl(0 {10u*on} 1 {10u*on})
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
