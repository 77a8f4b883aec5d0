* Bias generator of the quadrature variant: bias with the CG replica at half current (both CG
* pairs on vg_cg at 0.5 mA a side), a second LO buffer reference and the divider's tail reference.
* A file of its own, not a parameter of bias: ib_lo2 and ib_div are extra pins, which a subcircuit
* parameter cannot add, and mote_quad's bias stays exactly as signed off.
.subckt bias_iq iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdd vss

* ENABLE BUFFERS
XMI1N enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; small, light load on the en pin
XMI1P enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; 2x n for mobility
XMI2N enh enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; drives switch gates and the timer
XMI2P enh enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; 2x n
XMI3N en_mix enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; own driver for the header gate load
XMI3P en_mix enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; 2x n
Cw1 enb vss 20f  ; wire estimate
Cw2 enh vss 20f  ; wire estimate
Cw3 en_mix vss 30f  ; wire estimate

* IREF STEERING
* switches in the gate lines
XMND iref gd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; dummy diode, equal to MNI
XMSDN iref enb gd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; gate switch, carries no DC
XMSDP iref enh gd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; p half, passes the pin level at ss_cold
XMCD gd enh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; dummy off while enabled
XMNI iref ngi vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; 10 uA; long, strong inversion for low DIBL
XMSMN iref enh ngi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; gate switch, carries no DC
XMSMP iref enb ngi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; p half, passes the pin level at ss_cold
XMCI ngi enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; clamp, minimum size
XMNO pi ngi vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; 1:1 with MNI
XMPI pi pi vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u  ; 10 uA, 2 units of 10u/1u
XMCPI pi enh vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; pull-up, minimum size
XMPLO ib_lo pi vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=12.4p ad=11.4p ps=74.96u pd=64.56u  ; 3x MPI, 30 uA
XMCLO ib_lo enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; output clamp, minimum size
XMPLO2 ib_lo2 pi vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=12.4p ad=11.4p ps=74.96u pd=64.56u  ; 3x MPI, 30 uA, second core's LO buffer
XMCLO2 ib_lo2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; output clamp, minimum size
XMPDV ib_div pi vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=8.6p ad=7.6p ps=53.44u pd=43.04u  ; 2x MPI, 20 uA into the divider's ib pin
XMCDV ib_div enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; output clamp, minimum size
Cw12 pi vss 30f  ; wire estimate, three output gates
Cw4 ib_lo vss 30f  ; wire estimate
Cw13 ib_lo2 vss 30f  ; wire estimate
Cw14 ib_div vss 30f  ; wire estimate

* PTAT CORE
* dVBE over R1
* Self-heating is off in these npns: they rise under 1 K, and the thermal node stalls the operating point.
XMP3 pg pg vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=8.6p ad=7.6p ps=53.44u pd=43.04u  ; diode, 4 units, 20 uA
XMP4 vb1 pg vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=8.6p ad=7.6p ps=53.44u pd=43.04u  ; 1:1 with MP3
XQ1 vb1 vb1 vss vss npn13G2 Nx=1 selft=0  ; 1x, 20 uA
XQ2 pg vb1 ne2 vss npn13G2 Nx=8 selft=0  ; 8x for dVBE = UT ln 8
XR1 ne2 vss vss rppd w=1u l=10.65u b=0  ; 2.8 kohm: 20 uA at tt
XMCPG pg enh vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; pull-up, minimum size
XMCB1 vb1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; clamp, minimum size
* start-up, released by a copy of the core current
XMSU pg su vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; kick of some 30 uA
XMSN su ngp vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; half a unit, 2.5 uA when running
XMSP su enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  ; weak pull-up, under 1 uA
XMSC su enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; clamp, minimum size

* GATE-LINE FILTER AND FAST-SETTLE SWITCH
XRF pg pgf vss rppd w=0.5u l=96u b=0  ; 50 kohm, about 600 kHz with the gates
XCF pgf vdd cap_cmim w=36.5u l=36.5u  ; 2 pF to vdd, keeps injection small
XMFSN pg fs pgf vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; equal to MFSP, cancels its feedthrough
XMFSP pg fsb pgf pg sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; 4u for speed at ss_cold; well at pg for low VT
XMCPF pgf enh vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; pull-up, minimum size
Cw5 pgf vss 50f  ; wire estimate
Cw9 fs vss 10f  ; wire estimate
Cw10 fsb vss 10f  ; wire estimate

* PTAT/R OUTPUTS
XMPL ib_lna pgf vdd vdd sg13_lv_pmos w=100u l=1u ng=20 as=20p ad=19p ps=118u pd=107.6u  ; 10 units, 50 uA
XMCL ib_lna enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; output clamp, minimum size
Cw6 ib_lna vss 30f  ; wire estimate
XMPN ngp pgf vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u  ; 1 unit, 5 uA
XMNP ngp ngp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; 5 uA; long, strong inversion for low DIBL
XMCNP ngp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; clamp, minimum size
Cw11 ngp vss 20f  ; wire estimate

* QUAD BASE BIAS
* vbq = VBE(QR) + Ioff R2, shunt regulated by QR
XMPT vbq pgf vdd vdd sg13_lv_pmos w=190u l=1u ng=38 as=37.1p ad=36.1p ps=214.8u pd=204.4u  ; 19 units; 0.15 V VSD at ss_cold
XQR vbq nb vss vss npn13G2 Nx=1 selft=0  ; Nx=1 at 62.5 uA as in bias: vbq unchanged, the CG drains gain the 20 mV that the quads lose at half density
XR2 vbq nb vss rppd w=1u l=35u b=0  ; 9.1 kohm; ratio to R1 sets the offset
XMNOF nb ngp vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.96p ad=0.76p ps=7.92u pd=5.52u  ; 4 units, 20 uA offset current
XCQ vbq vss cap_cmim w=58u l=58u  ; 5 pF vbq decoupling
XMCQ vbq enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; output clamp, minimum size
Cw7 vbq vss 30f  ; wire estimate

* CG REPLICA LOOP
* vg_cg from a replica at the CG's own VDS
XMPB vpf vpf vbq vbq sg13_lv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; dense, so MFO holds nc below vbq
XMNPF vpf ngp vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; half unit, 2.5 uA
XMPC nc pgf vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.2p ad=15.2p ps=96.48u pd=86.08u  ; 8 units, I1 = 40 uA
XQC nc vbq nd vss npn13G2 Nx=1 selft=0  ; Nx=1 at 32.5 uA: about the quads' density at 0.25 mA a device
XMR nd vg_cg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u  ; 1/16 of the CG device, same fingers, 32.5 uA
XMFO vg_cg vpf nc nc sg13_lv_pmos w=20u l=0.5u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u  ; sparse, low VSG; holds nc
XMN2 vg_cg ngp vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; 1.5 units, I2 = 7.5 uA; QC gets I1 - I2 = 32.5 uA, 4 % over 1/16 of 0.5 mA: both cores' CG sources lift the secondary's 1.5 ohm halves 1.5 mV
XCV vg_cg vss cap_cmim w=41u l=41u  ; 2.5 pF, dominant pole of the loop with the four gate loads
XMCV vg_cg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; output clamp, minimum size
Cw8 vg_cg vss 30f  ; wire estimate

* FAST-SETTLE TIMER
XRT enh t vss rppd w=0.5u l=450u b=0  ; about 230 kohm, RC 0.47 us
XCT t vss cap_cmim w=36.5u l=36.5u  ; 2 pF
XMTR t enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; reset, stronger than MTS
XMTN tb t vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; weak n, trip point high
XMTP tb t vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; strong p
XMTS t tb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; snap feedback, ends the crossing fast
XMA1 fsb enh na vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; nand, minimum size
XMA2 na tb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; nand, minimum size
XMA3 fsb enh vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; nand, minimum size
XMA4 fsb tb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; nand, minimum size
XMA5 fs fsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; minimum size
XMA6 fs fsb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; minimum size
.ends bias_iq
