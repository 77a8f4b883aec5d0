* Loads of bias_iq in the quadrature variant, shared by the bias_iq block decks. The I and Q cores
* are the mixer_core schematic itself (ip/mixer_core.sp), as the variant's top joins them: CG
* sources on the secondary's two halves (1.51 ohm each to the centre tap at vss), vbp and vbn on
* vbq, LO pins static at the divider's output level through 50 ohm. The LNA and the divider are
* their bias-facing parts, copied from ip/lna.sp and ip/lo_div.sp: the LNA's replica diode with its
* source resistor and line filter, and the divider's ib pin (lift resistor into the tail mirror's
* diode, the clock gates' 5 kohm feeds). lo_div leaves its lift as a parameter; 17.5 kohm here
* lifts the diode 0.35 V at 20 uA, as the core's LO lift does, so ib_div's headroom is not flattered.
* Decks include ip/mixer_core.sp beside this file.

.subckt bias_iq_load ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vmix vlo vss
* LNA gate bias (ip/lna.sp)
Vml ib_lna lnad 0  ; ammeter
XMb lnad lnad sb vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRsb sb vss vss rppd w=2u l=0.62u  ; 115 ohm
XCb lnad vss cap_cmim w=26u l=26u  ; 1 pF
* divider's ib pin (ip/lo_div.sp)
Vmd ib_div divd 0  ; ammeter
XRLB divd vm vss rppd w=0.5u l=33.2u b=0  ; lift, 17.5 kohm
XMD vm vm vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail mirror diode
XRCP divd gcp vss rppd w=0.5u l=9.3u b=0  ; clock gate feed
XRCN divd gcn vss rppd w=0.5u l=9.3u b=0
Cgcp gcp vss 0.1p  ; clock gates
Cgcn gcn vss 0.1p
* secondary's halves and the divider's static outputs
Rsa sp vss 1.51
Rsb sn vss 1.51
Vlom lom vss 0.9  ; divider output level, vdd less the latch's 0.3 V
Rlo1 lom loip 50
Rlo2 lom loin 50
Rlo3 lom loqp 50
Rlo4 lom loqn 50
* I and Q cores
Vmoi ib_lo ibi 0  ; ammeter
Vmoq ib_lo2 ibq 0  ; ammeter
XI sp sn ifip ifin loip loin vg_cg vbq vbq ibi en_mix vmix vlo vss mixer_core
XQ sp sn ifqp ifqn loqp loqn vg_cg vbq vbq ibq en_mix vmix vlo vss mixer_core
* next stage's IF load on each path
RIp ifip vss 20k
RIn ifin vss 20k
RQp ifqp vss 20k
RQn ifqn vss 20k
.ends bias_iq_load
