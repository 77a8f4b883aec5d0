* wakeup: the quadrature variant, enable steps at t = 0 from power-down, 2 f_LO static, iref running;
* the divider's outputs and the IFs after wake-up (static clock)
.include ip/mote_quad_iq.sp
.include benches/board.sp
.csparam vsup={vdd}

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCES AND LOADS
Rs rf_b 0 50
Xlg rf_b rfin board_lg
Xlo lo2p lo2n 0 lo_static
Xiref iref 0 iref_src
Ven en 0 pwl(0 0 100p {vdd})
Xloadi ifip ifin 0 if_load
Xloadq ifqp ifqn 0 if_load

xdut rfin lo2p lo2n ifip ifin ifqp ifqn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad_iq

* STATIC CLOCK
* the divider's outputs and both IFs: with the 2 f_LO static they must stay still after wake-up
.save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(ifip) v(ifin) v(ifqp) v(ifqn)

* BRANCHES
* every device of bias_iq, each judged on its own, and the supply pins
.save i(v.xsup.vlna) i(v.xsup.vmix) i(v.xsup.vlo) i(v.xsup.vbias) v(xdut.xbias.fs)
.save @n.xdut.xbias.xmi1n.nsg13_lv_nmos[ids] @n.xdut.xbias.xmi1p.nsg13_lv_pmos[ids] @n.xdut.xbias.xmi2n.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmi2p.nsg13_lv_pmos[ids] @n.xdut.xbias.xmi3n.nsg13_lv_nmos[ids] @n.xdut.xbias.xmi3p.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmnd.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsdn.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsdp.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmcd.nsg13_lv_nmos[ids] @n.xdut.xbias.xmni.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsmn.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmsmp.nsg13_lv_pmos[ids] @n.xdut.xbias.xmci.nsg13_lv_nmos[ids] @n.xdut.xbias.xmno.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmpi.nsg13_lv_pmos[ids] @n.xdut.xbias.xmcpi.nsg13_lv_pmos[ids] @n.xdut.xbias.xmplo.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmclo.nsg13_lv_nmos[ids] @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp4.nsg13_lv_pmos[ids]
.save @q.xdut.xbias.xq1.qnpn13g2[ic] @q.xdut.xbias.xq2.qnpn13g2[ic] @n.xdut.xbias.xmcpg.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmcb1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsu.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsn.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmsp.nsg13_lv_pmos[ids] @n.xdut.xbias.xmsc.nsg13_lv_nmos[ids] @n.xdut.xbias.xmfsn.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmfsp.nsg13_lv_pmos[ids] @n.xdut.xbias.xmcpf.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpl.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmcl.nsg13_lv_nmos[ids] @n.xdut.xbias.xmpn.nsg13_lv_pmos[ids] @n.xdut.xbias.xmnp.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmcnp.nsg13_lv_nmos[ids] @n.xdut.xbias.xmpt.nsg13_lv_pmos[ids] @q.xdut.xbias.xqr.qnpn13g2[ic]
.save @n.xdut.xbias.xmnof.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcq.nsg13_lv_nmos[ids] @n.xdut.xbias.xmpb.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmnpf.nsg13_lv_nmos[ids] @n.xdut.xbias.xmpc.nsg13_lv_pmos[ids] @q.xdut.xbias.xqc.qnpn13g2[ic]
.save @n.xdut.xbias.xmr.nsg13_lv_nmos[ids] @n.xdut.xbias.xmfo.nsg13_lv_pmos[ids] @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmcv.nsg13_lv_nmos[ids] @n.xdut.xbias.xmtr.nsg13_lv_nmos[ids] @n.xdut.xbias.xmtn.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmtp.nsg13_lv_pmos[ids] @n.xdut.xbias.xmts.nsg13_lv_pmos[ids] @n.xdut.xbias.xma1.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xma2.nsg13_lv_nmos[ids] @n.xdut.xbias.xma3.nsg13_lv_pmos[ids] @n.xdut.xbias.xma4.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xma5.nsg13_lv_nmos[ids] @n.xdut.xbias.xma6.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmplo2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmclo2.nsg13_lv_nmos[ids] @n.xdut.xbias.xmpdv.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmcdv.nsg13_lv_nmos[ids]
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

* enable step from power-down, to 3 us: the static-clock window is 1 to 3 us
tran 1n 3u 0 1n
wrdata wakeup_enable.dat all
let fs_mid = vsup/2
meas tran t_timer when v(xdut.xbias.fs)=$&fs_mid fall=1
let timer_us = 1e6*t_timer
print timer_us

* iref starting with enable
let iref_step = vector(6)
let iref_step[1] = 0
let iref_step[2] = 100p
let iref_step[3] = 10u
let iref_step[4] = 1
let iref_step[5] = 10u
alter @i.xiref.i1[pwl] = iref_step
tran 1n 2u 0 1n
wrdata wakeup_iref.dat all
let iref_on = vector(4)
let iref_on[1] = 10u
let iref_on[2] = 1
let iref_on[3] = 10u
alter @i.xiref.i1[pwl] = iref_on

* supply ramp over 0.5 us with enable high: start-up of the self-biased loops
let ramp = vector(6)
let ramp[1] = 0
let ramp[2] = 0.5u
let ramp[3] = vsup
let ramp[4] = 1
let ramp[5] = vsup
alter @ven[pwl] = high
alter @v.xsup.vlna[pwl] = ramp
alter @v.xsup.vmix[pwl] = ramp
alter @v.xsup.vlo[pwl] = ramp
alter @v.xsup.vbias[pwl] = ramp
tran 1n 2.5u 0 1n
wrdata wakeup_ramp.dat all
.endc
.end
