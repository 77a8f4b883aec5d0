.subckt mixer_core sp sn ifp ifn lop lon vg vbp vbn ib en_mix vdd_mix vdd_lo vss

* COMMON-GATE INPUT PAIR
* 1 mA each at VDS about 0.18 V: moderate inversion keeps VDSsat near 0.1 V
XM3 e3 g3 sp vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XM4 e4 g4 sn vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
* boost: each gate follows the opposite source, about 2 pF against 0.35 pF of Cgs
XCX3 g3 sn cap_cmim w=36.5u l=36.5u
XCX4 g4 sp cap_cmim w=36.5u l=36.5u
* gate feeds: 5 kohm keeps the bias noise off the boosted gates
XRG3 vg g3 vss rppd w=0.5u l=9.3u
XRG4 vg g4 vss rppd w=0.5u l=9.3u

* SWITCHING QUAD
* Nx=8 puts 0.5 mA per device at a sixteenth of peak-fT density, VBE near 0.85 V cold
* Self-heating is off: about 0.4 mW a device heats it by a few K, and its thermal node gives NaN at -20 C.
XQ1 ifp bp e3 vss npn13G2 Nx=8 selft=0
XQ2 ifn bn e3 vss npn13G2 Nx=8 selft=0
XQ3 ifp bn e4 vss npn13G2 Nx=8 selft=0
XQ4 ifn bp e4 vss npn13G2 Nx=8 selft=0

* IF LOADS
* 180 ohm at 1 mA drops 0.18 V, the base-collector budget at ss_cold
XRL1 hdr ifp vss rppd w=4u l=2.5u
XRL2 hdr ifn vss rppd w=4u l=2.5u

* HEADER SWITCH
* 2 mA through under 10 ohm; off with en_mix low, so the bench IF loads draw nothing
XMH hdr hdrg vdd_mix vdd_mix sg13_lv_pmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u
XMHP hdrg en_mix vdd_mix vdd_mix sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHN hdrg en_mix vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN CLAMPS
* With the chain off the quad emitters and the LO tail float. Held at vss by hdrg, which is high
* then, they give the power-down point one solution; floating, they stalled Newton at a crossing.
XMC3 e3 hdrg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4 e4 hdrg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCT tail hdrg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* QUAD BASE BIAS
* 2 kohm with 0.5 pF coupling: 1 ns, so the bases settle within a few ns of wake-up
XRBP vbp bp vss rppd w=0.5u l=3.6u
XRBN vbn bn vss rppd w=0.5u l=3.6u
XCCP bp lobp cap_cmim w=18.2u l=18.2u
XCCN bn lobn cap_cmim w=18.2u l=18.2u

* LO BUFFER
* input coupling 1 pF against 5 kohm of gate bias: 5 ns
XCIP lop glp cap_cmim w=25.8u l=25.8u
XCIN lon gln cap_cmim w=25.8u l=25.8u
XRIP ib glp vss rppd w=0.5u l=9.3u
XRIN ib gln vss rppd w=0.5u l=9.3u
* CML pair, fully switched by 0.4 V p-p per side
XML1 lobn glp tail vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XML2 lobp gln tail vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
* 200 ohm x 1.5 mA: 0.3 V p-p per side before the base coupling divider
XRLO1 vdd_lo lobn vss rppd w=4u l=2.8u
XRLO2 vdd_lo lobp vss rppd w=4u l=2.8u

* LO TAIL MIRROR
* ib of 30 uA sets the tail at 1.5 mA; 11.5 kohm lifts the pair's gate bias 0.35 V above the mirror, so the tail keeps 0.25 V
XRLB ib vt vss rppd w=0.5u l=21.8u
XMD vt vt vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT tail vt vss vss sg13_lv_nmos w=100u l=0.5u ng=50 as=19.6p ad=19p ps=123.6u pd=119u

.ends mixer_core
