* wakeup: enable steps at t = 0 from power-down, LO static, iref running
.include ip/mote_quad.sp
.include benches/board.sp
.csparam vsup={vdd}

* SUPPLIES
* PWL so the start-up run can ramp them
Vlna s_lna 0 pwl(0 {vdd} 1 {vdd})
Vmix s_mix 0 pwl(0 {vdd} 1 {vdd})
Vlo s_lo 0 pwl(0 {vdd} 1 {vdd})
Vbias s_bias 0 pwl(0 {vdd} 1 {vdd})
Xf1 s_lna vdd_lna supply_feed
Xf2 s_mix vdd_mix supply_feed
Xf3 s_lo vdd_lo supply_feed
Xf4 s_bias vdd_bias supply_feed

* SOURCES AND LOADS
Rs rf_b 0 50
Xlg rf_b rfin board_lg
Xlo lop lon 0 lo_static
Xiref iref 0 iref_src
Ven en 0 pwl(0 0 100p {vdd})
Xload ifp ifn 0 if_load

xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad

.include benches/wakeup_branches.sp
.control
* enabled operating point: the final value of every branch
let high = vector(4)
let high[1] = vsup
let high[2] = 1
let high[3] = vsup
let step = vector(6)
let step[1] = 0
let step[2] = 100p
let step[3] = vsup
let step[4] = 1
let step[5] = vsup
alter @ven[pwl] = high
op
set wr_singlescale
set wr_vecnames
wrdata wakeup_final.dat all
alter @ven[pwl] = step

* enable step from power-down
tran 1n 2u 0 1n
wrdata wakeup_enable.dat all
.endc
.end
