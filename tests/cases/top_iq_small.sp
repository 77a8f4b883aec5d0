* A small quadrature-variant top for the loops bench's tests: the variant's pins, two cores, the
* divider and one bias_iq, with a wire estimate the probed copy must keep.
.include lo_div.sp
.include bias_iq.sp

.subckt mote_quad_iq rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias vss
Xpad rfin pad vdd_lna vss pad_rf
Xlna pad lna_out ib_lna vdd_lna vss lna
Xxfmr lna_out vdd_lna sp sn vss xfmr
Xcorei sp sn ifip ifin loip loin vg_cg vbq vbq ib_lo en_mix vdd_mix vdd_lo vss mixer_core
Xcoreq sp sn ifqp ifqn loqp loqn vg_cg vbq vbq ib_lo2 en_mix vdd_mix vdd_lo vss mixer_core
Xdiv lo2p lo2n loip loin loqp loqn ib_div en_mix vdd_lo vss lo_div
Xbias iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdd_bias vss bias_iq
Cvg vg_cg vss 50f   $ wire estimate
.ends mote_quad_iq
