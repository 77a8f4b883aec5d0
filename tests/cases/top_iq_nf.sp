.include mixer_core.sp

.subckt mote_quad_iq rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias vss
Xpad rfin pad vdd_lna vss pad_rf
Xlna pad lna_out ib_lna vdd_lna vss lna
Xxfmr lna_out vdd_lna sp sn vss xfmr
* Q listed first, so that the path is found by its IF pins and not by order
Xcoreq sp sn ifqp ifqn loqp loqn vg_cg vbq vbq ib_lo2 en_mix vdd_mix vdd_lo vss mixer_core
Xcorei sp sn ifip ifin loip loin vg_cg vbq vbq ib_lo en_mix vdd_mix vdd_lo vss mixer_core
Xdiv lo2p lo2n loip loin loqp loqn ib_div en_mix vdd_lo vss lo_div
Xbias iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdd_bias vss bias_iq
Rwire sp vss 1Meg   ; leak estimate
Cvbq vbq vss 50f    $ wire estimate
.ends mote_quad_iq
