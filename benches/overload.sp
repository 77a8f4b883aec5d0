* overload: one in-band tone at 2.440 GHz with the LO running; measure.overload sets pav_dbm per run
.include ip/mote_quad.sp
.include benches/board.sp
* one IF period of 2 MHz settles, the next is projected: 1 us from the operating point
.param flo=2.438e9 fif=2e6 pav_dbm=-60
.param vemf={2*sqrt(2*50*1e-3*pwr(10,pav_dbm/10))}
.param tw={1/fif} t1={1/fif}
.csparam fif={fif}
.csparam flo={flo}
.csparam vemf={vemf}
.csparam pav_dbm={pav_dbm}
.csparam t1={t1}
.csparam tw={tw}

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCES AND LOADS
Vrf rf_s 0 dc 0 sin(0 {vemf} {flo+fif})
Rs rf_s rf_b 50
Xlg rf_b rfin board_lg
Xlo lop lon 0 lo_src flo={flo}
Xiref iref 0 iref_src
Ven en 0 {vdd}
Xload ifp ifn 0 if_load

xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad

* the quad's bases and collectors by net, since extraction renumbers the devices
.save v(ifp) v(ifn) v(xdut.xcore.bp) v(xdut.xcore.bn)
.control
let tstop = t1 + tw
tran 5p $&tstop 0 5p
print fif flo vemf pav_dbm t1 tw > overload.params
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(ifp) v(ifn) v(xdut.xcore.bp) v(xdut.xcore.bn)
.endc
.end
