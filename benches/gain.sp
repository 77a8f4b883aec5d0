* gain: conversion gain at a 10 MHz test IF, two IF periods from the operating point
.include ip/mote_quad.sp
.include benches/board.sp
.param flo=2.438e9 fif=10e6 pav_dbm=-60
.param vemf={2*sqrt(2*50*1e-3*pwr(10,pav_dbm/10))}
.csparam fif={fif}
.csparam flo={flo}
.csparam vemf={vemf}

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

.save v(ifp) v(ifn) v(xdut.pad)
.control
tran 5p 200n 0 5p
print fif flo vemf > gain.params
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(ifp) v(ifn) v(xdut.pad)
.endc
.end
