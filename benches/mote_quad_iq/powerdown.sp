* powerdown: the quadrature variant, enable low, reference off, 2 f_LO static
.include ip/mote_quad_iq.sp
.include benches/board.sp
.csparam vsup={vdd}

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCES AND LOADS
Rs rf_b 0 50
Xlg rf_b rfin board_lg
Xlo lo2p lo2n 0 lo_static
Xiref iref 0 iref_src on=0
Ven en 0 0
Xloadi ifip ifin 0 if_load
Xloadq ifqp ifqn 0 if_load

xdut rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad_iq

.save i(v.xsup.vlna) i(v.xsup.vmix) i(v.xsup.vlo) i(v.xsup.vbias)
.control
tran 1n 400n 0 1n
meas tran ilna avg i(v.xsup.vlna) from=200n to=400n
meas tran imix avg i(v.xsup.vmix) from=200n to=400n
meas tran ilo avg i(v.xsup.vlo) from=200n to=400n
meas tran ibias avg i(v.xsup.vbias) from=200n to=400n
let idd_lna_ua = -1e6*ilna
let idd_mix_ua = -1e6*imix
let idd_lo_ua = -1e6*ilo
let idd_bias_ua = -1e6*ibias
let idd_ua = idd_lna_ua + idd_mix_ua + idd_lo_ua + idd_bias_ua
print idd_lna_ua idd_mix_ua idd_lo_ua idd_bias_ua idd_ua
.endc
.end
