.include pad_rf.sp
.include lna.sp
.include xfmr.sp
.include mixer_core.sp
.include lo_div.sp
.include bias_iq.sp

* Quadrature variant, step 1: both cores on the one secondary, the LO from an on-chip divide-by-2.
* The LNA's tank is left at its mote_quad tuning: the second core's capacitance across sp and sn
* moves the primary's resonance by about 0.1 dB of gain (plan review), so lna keeps its defaults.
.subckt mote_quad_iq rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias vss
Xpad rfin pad vdd_lna vss pad_rf
Xlna pad lna_out ib_lna vdd_lna vss lna
Xxfmr lna_out vdd_lna sp sn vss xfmr
* I and Q cores: CG sources both on sp and sn, 0.5 mA a side each from the halved CG replica
Xcorei sp sn ifip ifin loip loin vg_cg vbq vbq ib_lo en_mix vdd_mix vdd_lo vss mixer_core
Xcoreq sp sn ifqp ifqn loqp loqn vg_cg vbq vbq ib_lo2 en_mix vdd_mix vdd_lo vss mixer_core
* divider: the master gives I, the slave Q, which lags I by 90 deg at the LO
Xdiv lo2p lo2n loip loin loqp loqn ib_div en_mix vdd_lo vss lo_div
Xbias iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdd_bias vss bias_iq
Csp sp vss 30f      $ wire estimate, secondary to cores
Csn sn vss 30f      $ wire estimate, secondary to cores
Cvbq vbq vss 50f    $ wire estimate, bias to cores
Cvg vg_cg vss 50f   $ wire estimate, bias to cores
.ends mote_quad_iq
