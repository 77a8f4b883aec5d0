* Loads of bias_iq in the quadrature variant, shared by the bias_iq block decks: the LNA's replica
* diode, a diode stand-in for the divider's tail mirror, and two cores' bias loads. Each core's load
* copies the bias-facing parts of ip/mixer_core.sp: the LO tail mirror behind its 11.5 kohm lift,
* the quad behind its 2 kohm base feeds, the IF loads under a 10 ohm header stand-in, the CG pair
* behind its 5 kohm gate feeds with the boost capacitors to the opposite source, sources at vss (the
* secondary's centre tap).

.subckt bias_iq_core vg_cg vbq ib_lo vmix vss
Vmo ib_lo lob 0  ; ammeter
XRLB lob vt vss rppd w=0.5u l=21.8u b=0  ; 11.5 kohm lift, as the core
XMD vt vt vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; LO tail mirror diode, as the core
Rh vmix hdr 10  ; header stand-in
XRL1 hdr ifp vss rppd w=4u l=2.5u b=0  ; IF load, 180 ohm
XRL2 hdr ifn vss rppd w=4u l=2.5u b=0  ; IF load, 180 ohm
XRBP vbq bp vss rppd w=0.5u l=3.6u b=0  ; base feed, 2 kohm
XRBN vbq bn vss rppd w=0.5u l=3.6u b=0  ; base feed, 2 kohm
Ccp bp vss 0.5p  ; LO coupling to the buffer's output, AC ground here
Ccn bn vss 0.5p
* Self-heating is off in the quad, as in the core.
XQ1 ifp bp e3 vss npn13G2 Nx=8 selft=0
XQ2 ifn bn e3 vss npn13G2 Nx=8 selft=0
XQ3 ifp bn e4 vss npn13G2 Nx=8 selft=0
XQ4 ifn bp e4 vss npn13G2 Nx=8 selft=0
XRG3 vg_cg g3 vss rppd w=0.5u l=9.3u b=0  ; gate feed, 5 kohm
XRG4 vg_cg g4 vss rppd w=0.5u l=9.3u b=0  ; gate feed, 5 kohm
XCX3 g3 vss cap_cmim w=36.5u l=36.5u  ; boost capacitor, 2 pF to the opposite source
XCX4 g4 vss cap_cmim w=36.5u l=36.5u
XM3 e3 g3 vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u  ; CG device
XM4 e4 g4 vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u  ; CG device
.ends bias_iq_core

.subckt bias_iq_load ib_lna vg_cg vbq ib_lo ib_lo2 ib_div vmix vss
Vml ib_lna lnad 0  ; ammeter
XML lnad lnad vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; LNA replica diode
Vmd ib_div divd 0  ; ammeter
XMDV divd divd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; divider tail mirror stand-in
XI vg_cg vbq ib_lo vmix vss bias_iq_core  ; I core
XQ vg_cg vbq ib_lo2 vmix vss bias_iq_core  ; Q core
.ends bias_iq_load
