* iq: both paths of the quadrature variant, tone at f_LO + fif, the 2 f_LO through lo_div
.include ip/mote_quad_iq.sp
.include benches/board.sp
.param flo=2.438e9 fif=10e6 pav_dbm=-60 vamp2=0.2 tstop=200n tmax=5p
.param vemf={2*sqrt(2*50*1e-3*pwr(10,pav_dbm/10))}
.csparam fif={fif}
.csparam flo={flo}
.csparam vemf={vemf}
.csparam vamp2={vamp2}
.csparam tstop={tstop}
.csparam tmax={tmax}

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCES AND LOADS
Vrf rf_s 0 dc 0 sin(0 {vemf} {flo+fif})
Rs rf_s rf_b 50
Xlg rf_b rfin board_lg
Xlo lo2p lo2n 0 lo_src flo={2*flo} vamp={vamp2}
Xiref iref 0 iref_src
Ven en 0 {vdd}
Xloadi ifip ifin 0 if_load
Xloadq ifqp ifqn 0 if_load

xdut rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad_iq

.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.save i(v.xsup.vlna) i(v.xsup.vmix) i(v.xsup.vlo) i(v.xsup.vbias)
.control
tran $&tmax $&tstop 0 $&tmax
print fif flo vemf vamp2 > iq.params
set wr_singlescale
set wr_vecnames
wrdata iq.dat v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
wrdata iq.sup i(v.xsup.vlna) i(v.xsup.vmix) i(v.xsup.vlo) i(v.xsup.vbias)
.endc
.end
