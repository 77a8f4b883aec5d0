* receive: the quadrature variant woken from power-down with a -60 dBm channel tone and the 2 f_LO running
.include ip/mote_quad_iq.sp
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
Xlo lo2p lo2n 0 lo_src flo={2*flo}
Xiref iref 0 iref_src
Ven en 0 pwl(0 0 100p {vdd})
Xloadi ifip ifin 0 if_load
Xloadq ifqp ifqn 0 if_load

xdut rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad_iq

* The configuration's reltol 1e-4 and a 5 ps step, as the iq bench: the phase between the paths
* is the figure here, and 1 deg at the LO is 1.1 ps.
.save v(ifip) v(ifin) v(ifqp) v(ifqn)
.control
tran 5p 1.5u 0 5p
linearize v(ifip) v(ifin) v(ifqp) v(ifqn)
print fif vemf > receive.params
set wr_singlescale
set wr_vecnames
wrdata receive.dat v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
