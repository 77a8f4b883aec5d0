* powerdown: enable low, reference off, LO static
.include ip/mote_quad.sp
.include benches/board.sp
.csparam vsup={vdd}

* SUPPLIES
Vlna s_lna 0 {vdd}
Vmix s_mix 0 {vdd}
Vlo s_lo 0 {vdd}
Vbias s_bias 0 {vdd}
Xf1 s_lna vdd_lna supply_feed
Xf2 s_mix vdd_mix supply_feed
Xf3 s_lo vdd_lo supply_feed
Xf4 s_bias vdd_bias supply_feed

* SOURCES AND LOADS
Rs rf_b 0 50
Xlg rf_b rfin board_lg
Xlo lop lon 0 lo_static
Xiref iref 0 iref_src on=0
Ven en 0 0
Xload ifp ifn 0 if_load

xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad

.save i(vlna) i(vmix) i(vlo) i(vbias)
.control
tran 1n 400n 0 1n
meas tran ilna avg i(vlna) from=200n to=400n
meas tran imix avg i(vmix) from=200n to=400n
meas tran ilo avg i(vlo) from=200n to=400n
meas tran ibias avg i(vbias) from=200n to=400n
let idd_lna_ua = -1e6*ilna
let idd_mix_ua = -1e6*imix
let idd_lo_ua = -1e6*ilo
let idd_bias_ua = -1e6*ibias
let idd_ua = idd_lna_ua + idd_mix_ua + idd_lo_ua + idd_bias_ua
print idd_lna_ua idd_mix_ua idd_lo_ua idd_bias_ua idd_ua
.endc
.end
