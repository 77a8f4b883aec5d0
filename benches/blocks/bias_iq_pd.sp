* bias_iq block: power-down current with enable low, read at 85 C in ff_hot
.include ip/bias_iq.sp
.include ip/mixer_core.sp
.include benches/blocks/bias_iq_load.inc
.option method=gear reltol=1e-4

* en low, iref off; the cores' supplies on, so their header and mirror leakage reach bias's pins
Vmix vm 0 {vdd}
Vlo vl 0 {vdd}
Vsup vs 0 {vdd}
Rsup vs vsl 0.5
Lsup vsl vdda 1n
Ven en 0 0
Rref iref 0 10meg
Cref iref 0 2p
Xa iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdda 0 bias_iq
Xla ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vm vl 0 bias_iq_load

* en low, iref running into the dummy diode
Vsu vsu 0 {vdd}
Rsu vsu vsul 0.5
Lsu vsul vddu 1n
Venu enu 0 0
Irefu 0 irefu 10u
Rrefu irefu 0 10meg
Crefu irefu 0 2p
Xu irefu enu ib_lna_u vg_cg_u vbq_u ib_lo_u ib_lo2_u ib_div_u en_mix_u vddu 0 bias_iq
Xlu ib_lna_u vg_cg_u vbq_u ib_lo_u ib_lo2_u ib_div_u en_mix_u vm vl 0 bias_iq_load

.control
set num_threads=1
tran 2n 3u 0 10n
let idd = -i(vsup)
let iddu = -i(vsu)
meas tran idd_pd avg idd from=1u to=3u
meas tran idd_pd_iref avg iddu from=1u to=3u
let idd_pd_ua = idd_pd*1e6
let idd_pd_iref_ua = idd_pd_iref*1e6
let n = length(idd) - 1
let vbq_pd_mv = v(vbq)[n]*1e3
let vg_cg_pd_mv = v(vg_cg)[n]*1e3
let ib_lna_pd_mv = v(ib_lna)[n]*1e3
let ib_lo_pd_mv = v(ib_lo)[n]*1e3
let ib_lo2_pd_mv = v(ib_lo2)[n]*1e3
let ib_div_pd_mv = v(ib_div)[n]*1e3
let en_mix_pd_mv = v(en_mix)[n]*1e3
let iref_pin_pd_v = v(irefu)[n]
print idd_pd_ua idd_pd_iref_ua vbq_pd_mv vg_cg_pd_mv ib_lna_pd_mv ib_lo_pd_mv ib_lo2_pd_mv ib_div_pd_mv en_mix_pd_mv iref_pin_pd_v
.endc
.end
