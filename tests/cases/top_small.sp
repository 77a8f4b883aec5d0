.include mixer_core.sp

.subckt mote_quad rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias vss
Xpad rfin pad vdd_lna vss pad_rf
Xlna pad lna_out ib_lna vdd_lna vss lna
Xxfmr lna_out vdd_lna sp sn vss xfmr
Xcore sp sn ifp ifn lop lon vg_cg vbq vbq ib_lo en_mix vdd_mix vdd_lo vss mixer_core
Xbias iref en ib_lna vg_cg vbq ib_lo en_mix vdd_bias vss bias
Rwire sp vss 1Meg   ; leak estimate
Cvbq vbq vss 50f    $ wire estimate
.ends mote_quad
