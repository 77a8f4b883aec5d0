* headroom: VDS - VDSsat of the CG pair at the enabled point, LO static; schematic core only
.include ip/mote_quad.sp
.include benches/board.sp

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCES AND LOADS
Rs rf_b 0 50
Xlg rf_b rfin board_lg
Xlo lop lon 0 lo_static
Xiref iref 0 iref_src
Ven en 0 {vdd}
Xload ifp ifn 0 if_load

xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad

.control
op
let vds3 = @n.xdut.xcore.xm3.nsg13_lv_nmos[vds]
let vds4 = @n.xdut.xcore.xm4.nsg13_lv_nmos[vds]
let sat3 = @n.xdut.xcore.xm3.nsg13_lv_nmos[vdss]
let sat4 = @n.xdut.xcore.xm4.nsg13_lv_nmos[vdss]
let m3 = vds3 - sat3
let m4 = vds4 - sat4
let cg_sat_margin_mv = 500*(m3 + m4 - abs(m3 - m4))
print cg_sat_margin_mv
.endc
.end
