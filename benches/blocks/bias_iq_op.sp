* bias_iq block: output currents with the variant's loads, CG device currents, loop step, wake-up from enable, supply ramp
.include ip/bias_iq.sp
.include ip/mixer_core.sp
.include benches/blocks/bias_iq_load.inc
.option method=gear reltol=1e-4

* enable step from power-down at 100 ns, iref running
Vsup vs 0 {vdd}
Rsup vs vsl 0.5
Lsup vsl vdda 1n
Vmix vm 0 {vdd}
Vlo vl 0 {vdd}
Ven en 0 DC {vdd} PWL(0 0 100n 0 101n {vdd})
Iref 0 iref 10u
Rref iref 0 10meg
Cref iref 0 2p
Xa iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdda 0 bias_iq
Xla ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vm vl 0 bias_iq_load
Istep 0 xa.nc PWL(0 0 3.5u 0 3.501u 1u 4.5u 1u 4.501u 0)  ; loop step, 3% of I1 - I2
Iload vbq 0 PWL(0 0 5u 0 5.001u 8u)  ; vbq load step, 8 x 1 uA of base current

* supply ramp with en high
Vsr vsr 0 DC {vdd} PWL(0 0 100n 0 1.1u {vdd})
Rsr vsr vsrl 0.5
Lsr vsrl vddr 1n
Renr vddr enr 1k
Irefr 0 irefr 10u
Rrefr irefr 0 10meg
Crefr irefr 0 2p
Xr irefr enr ib_lna_r vg_cg_r vbq_r ib_lo_r ib_lo2_r ib_div_r en_mix_r vddr 0 bias_iq
Xlr ib_lna_r vg_cg_r vbq_r ib_lo_r ib_lo2_r ib_div_r en_mix_r vsr vsr 0 bias_iq_load

.control
set num_threads=1
save all @n.xa.xmni.nsg13_lv_nmos[ids] @n.xa.xmpi.nsg13_lv_pmos[ids] @n.xa.xmplo.nsg13_lv_pmos[ids] @n.xa.xmplo2.nsg13_lv_pmos[ids] @n.xa.xmpdv.nsg13_lv_pmos[ids] @n.xa.xmp3.nsg13_lv_pmos[ids] @q.xa.xq2.qnpn13g2[ic] @n.xa.xmsn.nsg13_lv_nmos[ids] @n.xa.xmpl.nsg13_lv_pmos[ids] @n.xa.xmpn.nsg13_lv_pmos[ids] @n.xa.xmpt.nsg13_lv_pmos[ids] @q.xa.xqr.qnpn13g2[ic] @n.xa.xmnof.nsg13_lv_nmos[ids] @n.xa.xmpb.nsg13_lv_pmos[ids] @n.xa.xmpc.nsg13_lv_pmos[ids] @q.xa.xqc.qnpn13g2[ic] @n.xa.xmr.nsg13_lv_nmos[ids] @n.xa.xmfo.nsg13_lv_pmos[ids] @n.xa.xmn2.nsg13_lv_nmos[ids] @n.xla.xi.xm3.nsg13_lv_nmos[ids] @n.xla.xi.xm4.nsg13_lv_nmos[ids] @n.xla.xq.xm3.nsg13_lv_nmos[ids] @n.xla.xq.xm4.nsg13_lv_nmos[ids] @n.xla.xi.xm3.nsg13_lv_nmos[vds] @n.xla.xi.xm3.nsg13_lv_nmos[vdss] @n.xla.xq.xm3.nsg13_lv_nmos[vds] @n.xla.xq.xm3.nsg13_lv_nmos[vdss] @n.xa.xmr.nsg13_lv_nmos[vds] @n.xa.xmr.nsg13_lv_nmos[vdss] @n.xr.xmp3.nsg13_lv_pmos[ids] @n.xa.xmplo.nsg13_lv_pmos[vds] @n.xa.xmplo.nsg13_lv_pmos[vdss] @n.xa.xmplo2.nsg13_lv_pmos[vds] @n.xa.xmplo2.nsg13_lv_pmos[vdss] @n.xa.xmpdv.nsg13_lv_pmos[vds] @n.xa.xmpdv.nsg13_lv_pmos[vdss] @n.xa.xmpl.nsg13_lv_pmos[vds] @n.xa.xmpl.nsg13_lv_pmos[vdss]

* enabled operating point
op
let halfv = 0.5*v(vs)
set halfv = "$&halfv"
let idd_ua = -i(vsup)*1e6
let ib_lna_ua = i(v.xla.vml)*1e6
let ib_lo_ua = i(v.xla.vmoi)*1e6
let ib_lo2_ua = i(v.xla.vmoq)*1e6
let ib_div_ua = i(v.xla.vmd)*1e6
let vbq_v = v(vbq)
let vg_cg_v = v(vg_cg)
let en_mix_v = v(en_mix)
let ptat_offset_v = v(vbq) - v(xa.nb)
let cg_drain_v = v(xla.xi.e3)
let cg_i3_ma = @n.xla.xi.xm3.nsg13_lv_nmos[ids]*1e3
let cg_i4_ma = @n.xla.xi.xm4.nsg13_lv_nmos[ids]*1e3
let cg_q3_ma = @n.xla.xq.xm3.nsg13_lv_nmos[ids]*1e3
let cg_q4_ma = @n.xla.xq.xm4.nsg13_lv_nmos[ids]*1e3
let cg_total_ma = cg_i3_ma + cg_i4_ma + cg_q3_ma + cg_q4_ma
let cg_margin_mv = (@n.xla.xi.xm3.nsg13_lv_nmos[vds] - @n.xla.xi.xm3.nsg13_lv_nmos[vdss])*1e3
let cg_q_margin_mv = (@n.xla.xq.xm3.nsg13_lv_nmos[vds] - @n.xla.xq.xm3.nsg13_lv_nmos[vdss])*1e3
let rep_vds_v = @n.xa.xmr.nsg13_lv_nmos[vds]
let rep_margin_mv = (@n.xa.xmr.nsg13_lv_nmos[vds] - @n.xa.xmr.nsg13_lv_nmos[vdss])*1e3
let rep_current_ua = @n.xa.xmr.nsg13_lv_nmos[ids]*1e6
let rep_x16_ma = rep_current_ua*16e-3
let qr_current_ua = @q.xa.xqr.qnpn13g2[ic]*1e6
let qc_current_ua = @q.xa.xqc.qnpn13g2[ic]*1e6
let mpt_vsd_v = v(vdda) - v(vbq)
let mpc_vsd_v = v(vdda) - v(xa.nc)
let mplo_vsd_v = v(vdda) - v(ib_lo)
let mpdv_vsd_v = v(vdda) - v(ib_div)
let iref_pin_on_v = v(iref)
let core_ua = @n.xa.xmp3.nsg13_lv_pmos[ids]*1e6
let op_enabled = v(en_mix)/v(vs)
let op_ramp_enabled = v(en_mix_r)/v(vsr)
print idd_ua ib_lna_ua ib_lo_ua ib_lo2_ua ib_div_ua vbq_v vg_cg_v en_mix_v ptat_offset_v
print cg_drain_v cg_i3_ma cg_i4_ma cg_q3_ma cg_q4_ma cg_total_ma cg_margin_mv cg_q_margin_mv
print rep_vds_v rep_margin_mv rep_current_ua rep_x16_ma qr_current_ua qc_current_ua
print mpt_vsd_v mpc_vsd_v mplo_vsd_v mpdv_vsd_v iref_pin_on_v core_ua op_enabled op_ramp_enabled
* output headroom: |VDS| - |VDSsat| of each output mirror
let mplo_margin_mv = (abs(@n.xa.xmplo.nsg13_lv_pmos[vds]) - abs(@n.xa.xmplo.nsg13_lv_pmos[vdss]))*1e3
let mplo2_margin_mv = (abs(@n.xa.xmplo2.nsg13_lv_pmos[vds]) - abs(@n.xa.xmplo2.nsg13_lv_pmos[vdss]))*1e3
let mpdv_margin_mv = (abs(@n.xa.xmpdv.nsg13_lv_pmos[vds]) - abs(@n.xa.xmpdv.nsg13_lv_pmos[vdss]))*1e3
let mpl_margin_mv = (abs(@n.xa.xmpl.nsg13_lv_pmos[vds]) - abs(@n.xa.xmpl.nsg13_lv_pmos[vdss]))*1e3
let ib_div_pin_v = v(ib_div)
print mplo_margin_mv mplo2_margin_mv mpdv_margin_mv mpl_margin_mv ib_div_pin_v
let b_mni = @n.xa.xmni.nsg13_lv_nmos[ids]
let b_mpi = @n.xa.xmpi.nsg13_lv_pmos[ids]
let b_mplo = @n.xa.xmplo.nsg13_lv_pmos[ids]
let b_mplo2 = @n.xa.xmplo2.nsg13_lv_pmos[ids]
let b_mpdv = @n.xa.xmpdv.nsg13_lv_pmos[ids]
let b_mp3 = @n.xa.xmp3.nsg13_lv_pmos[ids]
let b_q2 = @q.xa.xq2.qnpn13g2[ic]
let b_msn = @n.xa.xmsn.nsg13_lv_nmos[ids]
let b_mpl = @n.xa.xmpl.nsg13_lv_pmos[ids]
let b_mpn = @n.xa.xmpn.nsg13_lv_pmos[ids]
let b_mpt = @n.xa.xmpt.nsg13_lv_pmos[ids]
let b_qr = @q.xa.xqr.qnpn13g2[ic]
let b_mnof = @n.xa.xmnof.nsg13_lv_nmos[ids]
let b_mpb = @n.xa.xmpb.nsg13_lv_pmos[ids]
let b_mpc = @n.xa.xmpc.nsg13_lv_pmos[ids]
let b_qc = @q.xa.xqc.qnpn13g2[ic]
let b_mr = @n.xa.xmr.nsg13_lv_nmos[ids]
let b_mfo = @n.xa.xmfo.nsg13_lv_pmos[ids]
let b_mn2 = @n.xa.xmn2.nsg13_lv_nmos[ids]
let b_cgi3 = @n.xla.xi.xm3.nsg13_lv_nmos[ids]
let b_cgi4 = @n.xla.xi.xm4.nsg13_lv_nmos[ids]
let b_cgq3 = @n.xla.xq.xm3.nsg13_lv_nmos[ids]
let b_cgq4 = @n.xla.xq.xm4.nsg13_lv_nmos[ids]

* wake-up, loop and load steps, supply ramp
tran 0.5n 6u 0 1n
let tz = time - 101n
let tr = time - 1.1u
let win = time lt 3.4u
define stl(x, x0) vecmax(tz * (abs(x - x0) gt 0.01*abs(x0)) * win)
define stlr(x, x0) vecmax((tr + abs(tr))/2 * (abs(x - x0) gt 0.01*abs(x0)) * win)
let settle_idd_us = stl(-i(vsup), -op1.i(vsup))*1e6
let settle_vbq_us = stl(v(vbq), op1.vbq_v)*1e6
let settle_vg_cg_us = stl(v(vg_cg), op1.vg_cg_v)*1e6
let settle_ib_lna_us = stl(i(v.xla.vml), op1.i(v.xla.vml))*1e6
let settle_ib_lo_us = stl(i(v.xla.vmoi), op1.i(v.xla.vmoi))*1e6
let settle_ib_lo2_us = stl(i(v.xla.vmoq), op1.i(v.xla.vmoq))*1e6
let settle_ib_div_us = stl(i(v.xla.vmd), op1.i(v.xla.vmd))*1e6
let settle_en_mix_us = stl(v(en_mix), op1.en_mix_v)*1e6
print settle_idd_us settle_vbq_us settle_vg_cg_us settle_ib_lna_us settle_ib_lo_us settle_ib_lo2_us settle_ib_div_us settle_en_mix_us
let settle_branch_max_us = 0
let settle_mni_us = stl(@n.xa.xmni.nsg13_lv_nmos[ids], op1.b_mni)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mni_us + abs(settle_branch_max_us - settle_mni_us))/2
let settle_mpi_us = stl(@n.xa.xmpi.nsg13_lv_pmos[ids], op1.b_mpi)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mpi_us + abs(settle_branch_max_us - settle_mpi_us))/2
let settle_mplo_us = stl(@n.xa.xmplo.nsg13_lv_pmos[ids], op1.b_mplo)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mplo_us + abs(settle_branch_max_us - settle_mplo_us))/2
let settle_mplo2_us = stl(@n.xa.xmplo2.nsg13_lv_pmos[ids], op1.b_mplo2)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mplo2_us + abs(settle_branch_max_us - settle_mplo2_us))/2
let settle_mpdv_us = stl(@n.xa.xmpdv.nsg13_lv_pmos[ids], op1.b_mpdv)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mpdv_us + abs(settle_branch_max_us - settle_mpdv_us))/2
let settle_mp3_us = stl(@n.xa.xmp3.nsg13_lv_pmos[ids], op1.b_mp3)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mp3_us + abs(settle_branch_max_us - settle_mp3_us))/2
let settle_q2_us = stl(@q.xa.xq2.qnpn13g2[ic], op1.b_q2)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_q2_us + abs(settle_branch_max_us - settle_q2_us))/2
let settle_msn_us = stl(@n.xa.xmsn.nsg13_lv_nmos[ids], op1.b_msn)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_msn_us + abs(settle_branch_max_us - settle_msn_us))/2
let settle_mpl_us = stl(@n.xa.xmpl.nsg13_lv_pmos[ids], op1.b_mpl)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mpl_us + abs(settle_branch_max_us - settle_mpl_us))/2
let settle_mpn_us = stl(@n.xa.xmpn.nsg13_lv_pmos[ids], op1.b_mpn)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mpn_us + abs(settle_branch_max_us - settle_mpn_us))/2
let settle_mpt_us = stl(@n.xa.xmpt.nsg13_lv_pmos[ids], op1.b_mpt)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mpt_us + abs(settle_branch_max_us - settle_mpt_us))/2
let settle_qr_us = stl(@q.xa.xqr.qnpn13g2[ic], op1.b_qr)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_qr_us + abs(settle_branch_max_us - settle_qr_us))/2
let settle_mnof_us = stl(@n.xa.xmnof.nsg13_lv_nmos[ids], op1.b_mnof)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mnof_us + abs(settle_branch_max_us - settle_mnof_us))/2
let settle_mpb_us = stl(@n.xa.xmpb.nsg13_lv_pmos[ids], op1.b_mpb)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mpb_us + abs(settle_branch_max_us - settle_mpb_us))/2
let settle_mpc_us = stl(@n.xa.xmpc.nsg13_lv_pmos[ids], op1.b_mpc)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mpc_us + abs(settle_branch_max_us - settle_mpc_us))/2
let settle_qc_us = stl(@q.xa.xqc.qnpn13g2[ic], op1.b_qc)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_qc_us + abs(settle_branch_max_us - settle_qc_us))/2
let settle_mr_us = stl(@n.xa.xmr.nsg13_lv_nmos[ids], op1.b_mr)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mr_us + abs(settle_branch_max_us - settle_mr_us))/2
let settle_mfo_us = stl(@n.xa.xmfo.nsg13_lv_pmos[ids], op1.b_mfo)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mfo_us + abs(settle_branch_max_us - settle_mfo_us))/2
let settle_mn2_us = stl(@n.xa.xmn2.nsg13_lv_nmos[ids], op1.b_mn2)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_mn2_us + abs(settle_branch_max_us - settle_mn2_us))/2
let settle_cgi3_us = stl(@n.xla.xi.xm3.nsg13_lv_nmos[ids], op1.b_cgi3)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_cgi3_us + abs(settle_branch_max_us - settle_cgi3_us))/2
let settle_cgi4_us = stl(@n.xla.xi.xm4.nsg13_lv_nmos[ids], op1.b_cgi4)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_cgi4_us + abs(settle_branch_max_us - settle_cgi4_us))/2
let settle_cgq3_us = stl(@n.xla.xq.xm3.nsg13_lv_nmos[ids], op1.b_cgq3)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_cgq3_us + abs(settle_branch_max_us - settle_cgq3_us))/2
let settle_cgq4_us = stl(@n.xla.xq.xm4.nsg13_lv_nmos[ids], op1.b_cgq4)*1e6
let settle_branch_max_us = (settle_branch_max_us + settle_cgq4_us + abs(settle_branch_max_us - settle_cgq4_us))/2
print settle_mni_us settle_mpi_us settle_mplo_us settle_mplo2_us settle_mpdv_us settle_mp3_us settle_q2_us settle_msn_us settle_mpl_us settle_mpn_us settle_mpt_us settle_qr_us
print settle_mnof_us settle_mpb_us settle_mpc_us settle_qc_us settle_mr_us settle_mfo_us settle_mn2_us settle_cgi3_us settle_cgi4_us settle_cgq3_us settle_cgq4_us
let settle_us = (settle_branch_max_us + settle_idd_us + abs(settle_branch_max_us - settle_idd_us))/2
print settle_branch_max_us settle_us
meas tran t_fs_on when v(xa.fs)=$halfv rise=1
meas tran t_fs_off when v(xa.fs)=$halfv fall=1
let timer_us = (t_fs_off - 101n)*1e6
let t_a = t_fs_off - 20n
let t_b = t_fs_off + 20n
set t_a = "$&t_a"
set t_b = "$&t_b"
meas tran pgf_a find v(xa.pgf) at=$t_a
meas tran pgf_b find v(xa.pgf) at=$t_b
let inj_mv = (pgf_b - pgf_a)*1e3
meas tran iref_pin_off_v find v(iref) at=90n
meas tran vg_cg_end find v(vg_cg) at=3.49u
meas tran vbq_end find v(vbq) at=3.49u
let tran_vs_op_vg_mv = (vg_cg_end - op1.vg_cg_v)*1e3
let tran_vs_op_vbq_mv = (vbq_end - op1.vbq_v)*1e3
print timer_us inj_mv iref_pin_off_v tran_vs_op_vg_mv tran_vs_op_vbq_mv
let ramp_idd_us = stlr(-i(vsr), -op1.i(vsr))*1e6
let ramp_vbq_us = stlr(v(vbq_r), op1.v(vbq_r))*1e6
let ramp_vg_cg_us = stlr(v(vg_cg_r), op1.v(vg_cg_r))*1e6
let ramp_ib_lna_us = stlr(i(v.xlr.vml), op1.i(v.xlr.vml))*1e6
let ramp_ib_lo_us = stlr(i(v.xlr.vmoi), op1.i(v.xlr.vmoi))*1e6
let ramp_ib_div_us = stlr(i(v.xlr.vmd), op1.i(v.xlr.vmd))*1e6
let ramp_core_us = stlr(@n.xr.xmp3.nsg13_lv_pmos[ids], op1.@n.xr.xmp3.nsg13_lv_pmos[ids])*1e6
print ramp_idd_us ramp_vbq_us ramp_vg_cg_us ramp_ib_lna_us ramp_ib_lo_us ramp_ib_div_us ramp_core_us
meas tran vg_s0 find v(vg_cg) at=3.49u
meas tran vg_s1 find v(vg_cg) at=4.49u
meas tran vg_smax max v(vg_cg) from=3.5u to=4.5u
let vg_step_mv = (vg_s1 - vg_s0)*1e3
let vg_overshoot_pct = 100*(vg_smax - vg_s1)/(vg_s1 - vg_s0)
let vgw = (time gt 3.5u) * (time lt 4.49u)
let vg_step_settle_ns = vecmax((time - 3.5u) * (abs(v(vg_cg) - vg_s1) gt 0.01*abs(vg_s1 - vg_s0)) * vgw)*1e9
meas tran vq_s0 find v(vbq) at=4.99u
meas tran vq_s1 find v(vbq) at=5.99u
let vbq_load_mv = (vq_s1 - vq_s0)*1e3
print vg_step_mv vg_overshoot_pct vg_step_settle_ns vbq_load_mv
.endc
.end
