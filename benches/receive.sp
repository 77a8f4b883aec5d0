* receive: woken from power-down with a -60 dBm channel tone and the LO running
.include ip/mote_quad.sp
.include benches/board.sp
.param flo=2.438e9 fif=2e6 pav_dbm=-60
.param vemf={2*sqrt(2*50*1e-3*pwr(10,pav_dbm/10))}
.csparam fif={fif}
.csparam vemf={vemf}

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCES AND LOADS
Vrf rf_s 0 dc 0 sin(0 {vemf} {flo+fif})
Rs rf_s rf_b 50
Xlg rf_b rfin board_lg
Xlo lop lon 0 lo_src flo={flo}
Xiref iref 0 iref_src
Ven en 0 pwl(0 0 100p {vdd})
Xload ifp ifn 0 if_load

xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad

* The 1.5 us run dominates the sign-off time. At tt, reltol 1e-3 with a 10 ps step read
* 0.07 dB from reltol 1e-4 with 5 ps, in half the time.
.option reltol=1e-3

.save v(ifp) v(ifn)
.control
tran 20p 1.5u 0 10p
linearize v(ifp) v(ifn)
print fif vemf > receive.params
set wr_singlescale
set wr_vecnames
wrdata receive.dat v(ifp) v(ifn)
.endc
.end
