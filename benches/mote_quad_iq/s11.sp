s11: input reflection of the quadrature variant at the board side of Lg, worst of 11 points from 2.400 to 2.4835 GHz, 2 f_LO static
.include ip/mote_quad_iq.sp
.include benches/board.sp

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCES AND LOADS
* 50 ohm port, 1 V EMF
Vrf rf_s 0 dc 0 ac 1
Rs rf_s rf_b 50
Xlg rf_b rfin board_lg
Xlo lo2p lo2n 0 lo_static
Xiref iref 0 iref_src
Ven en 0 {vdd}
Xloadi ifip ifin 0 if_load
Xloadq ifqp ifqn 0 if_load

xdut rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad_iq

.control
op
let i_lna_ma = -i(v.xsup.vlna)*1e3
echo "i_lna_ma = $&i_lna_ma"
ac lin 11 2.4e9 2.4835e9
let zin = v(rf_b)/(-i(Vrf))
let gamma = (zin-50)/(zin+50)
let s11_db = db(gamma)
print frequency s11_db
let s11_max = vecmax(s11_db)
echo "s11_max_db = $&s11_max"
.endc
.end
