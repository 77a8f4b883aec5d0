* quiescent: LO running, no RF, a settled window of 20 LO periods
.include ip/mote_quad.sp
.include benches/board.sp
.param flo=2.438e9 tw={20/flo} t1=60n
.csparam flo={flo}
.csparam t1={t1}
.csparam tw={tw}
.csparam vsup={vdd}

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCES AND LOADS
Rs rf_b 0 50
Xlg rf_b rfin board_lg
Xlo lop lon 0 lo_src flo={flo}
Xiref iref 0 iref_src
Ven en 0 {vdd}
Xload ifp ifn 0 if_load

xdut rfin lop lon ifp ifn iref en vdd_lna vdd_mix vdd_lo vdd_bias 0 mote_quad

.save v(ifp) v(ifn) v(rf_b) v(xdut.xcore.bp) v(xdut.xcore.bn) v(xdut.sp) v(xdut.sn) v(xdut.xcore.e3) v(xdut.xcore.e4)
.save i(v.xsup.vlna) i(v.xsup.vmix) i(v.xsup.vlo) i(v.xsup.vbias)
.control
* CG PAIR HEADROOM
* node voltages only, since extraction renumbers the devices; VDS - VDSsat is in the headroom bench
op
let vds3 = v(xdut.xcore.e3) - v(xdut.sp)
let vds4 = v(xdut.xcore.e4) - v(xdut.sn)
let cg_vds_min_mv = 500*(vds3 + vds4 - abs(vds3 - vds4))
print cg_vds_min_mv

let tstop = t1 + tw + 0.1n
tran 5p $&tstop 0 5p
let t2 = t1 + tw
let t0 = t1 - tw
let itot = -(i(v.xsup.vlna) + i(v.xsup.vmix) + i(v.xsup.vlo) + i(v.xsup.vbias))
meas tran iavg avg itot from=$&t1 to=$&t2
let power_mw = 1000*iavg*vsup
let vifd = v(ifp) - v(ifn)
meas tran ofs avg vifd from=$&t1 to=$&t2
meas tran ofs0 avg vifd from=$&t0 to=$&t1
let if_offset_mv = 1000*ofs
let if_offset_drift_mv = 1000*(ofs - ofs0)
meas tran vbp avg v(xdut.xcore.bp) from=$&t1 to=$&t2
meas tran vbn avg v(xdut.xcore.bn) from=$&t1 to=$&t2
meas tran vbp0 avg v(xdut.xcore.bp) from=$&t0 to=$&t1
let vb_max_v = (vbp + vbn + abs(vbp - vbn))/2
let vb_drift_mv = 1000*(vbp - vbp0)
let vbc1 = v(xdut.xcore.bp) - v(ifp)
let vbc2 = v(xdut.xcore.bn) - v(ifn)
let vbc3 = v(xdut.xcore.bn) - v(ifp)
let vbc4 = v(xdut.xcore.bp) - v(ifn)
meas tran vbc1m max vbc1 from=$&t1 to=$&t2
meas tran vbc2m max vbc2 from=$&t1 to=$&t2
meas tran vbc3m max vbc3 from=$&t1 to=$&t2
meas tran vbc4m max vbc4 from=$&t1 to=$&t2
let vbc12 = (vbc1m + vbc2m + abs(vbc1m - vbc2m))/2
let vbc34 = (vbc3m + vbc4m + abs(vbc3m - vbc4m))/2
let vbc_max_v = (vbc12 + vbc34 + abs(vbc12 - vbc34))/2
print power_mw vb_max_v vb_drift_mv vbc_max_v if_offset_mv if_offset_drift_mv
print flo t1 tw > quiescent.params
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat v(rf_b)
.endc
.end
