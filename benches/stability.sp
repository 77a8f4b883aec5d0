* stability: 50 ps current kicks into the LNA load and the mixer input, LO static
.include ip/mote_quad.sp
.include benches/board.sp
.param tk1=5n tk2=45n

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCES AND LOADS
Rs rf_b 0 50
Xlg rf_b rfin board_lg
Xlo lop lon 0 lo_static
Xiref iref 0 iref_src
Ven en 0 {vdd}
Xload ifp ifn 0 if_load

xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad

* KICKS
* 1 mA for 50 ps, 50 fC, into the primary and then into the secondary's sp side
Ik1 0 xdut.lna_out pwl(0 0 {tk1} 0 {tk1+10p} 1m {tk1+50p} 1m {tk1+60p} 0)
Ik2 0 xdut.sp pwl(0 0 {tk2} 0 {tk2+10p} 1m {tk2+50p} 1m {tk2+60p} 0)

.save v(xdut.lna_out) v(xdut.sp) v(xdut.sn)
.control
tran 2p 75n 0 2p
let vsec = v(xdut.sp) - v(xdut.sn)
meas tran p0 avg v(xdut.lna_out) from=1n to=4.9n
meas tran s0 avg vsec from=40n to=44.9n
let dp = abs(v(xdut.lna_out) - p0)
let ds = abs(vsec - s0)
meas tran p_early max dp from=5n to=10n
meas tran p_late max dp from=25n to=30n
meas tran s_early max ds from=45n to=50n
meas tran s_late max ds from=65n to=70n
let ring_primary_db = db(p_late/p_early)
let ring_secondary_db = db(s_late/s_early)
let ring_db = (ring_primary_db + ring_secondary_db + abs(ring_primary_db - ring_secondary_db))/2
print ring_primary_db ring_secondary_db ring_db
.endc
.end
