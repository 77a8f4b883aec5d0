* bias block: power-down current with enable low
.include ip/bias.sp
.option method=gear reltol=1e-4

.subckt bias_pdload ib_lna vg_cg vbq ib_lo vss
XML ib_lna ib_lna vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; LNA replica diode
XMO ib_lo ib_lo vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; LO tail diode
XRB1 vbq b1 vss rppd w=1u l=7.4u b=0  ; base resistor, 2 kohm
XQ1 vss b1 vss vss npn13G2 Nx=8  ; quad base
XRG3 vg_cg g3 vss rppd w=1u l=19u b=0  ; gate resistor
XM3 vss g3 vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.4p ad=30.4p ps=182.56u pd=172.16u  ; CG gate
.ends bias_pdload

* en low, iref off
Vsup vs 0 {vdd}
Rsup vs vsl 0.5
Lsup vsl vdda 1n
Ven en 0 0
Rref iref 0 10meg
Cref iref 0 2p
Xa iref en ib_lna vg_cg vbq ib_lo en_mix vdda 0 bias
Xla ib_lna vg_cg vbq ib_lo 0 bias_pdload

* en low, iref running into the dummy diode
Vsu vsu 0 {vdd}
Rsu vsu vsul 0.5
Lsu vsul vddu 1n
Venu enu 0 0
Irefu 0 irefu 10u
Rrefu irefu 0 10meg
Crefu irefu 0 2p
Xu irefu enu ib_lna_u vg_cg_u vbq_u ib_lo_u en_mix_u vddu 0 bias
Xlu ib_lna_u vg_cg_u vbq_u ib_lo_u 0 bias_pdload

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
let en_mix_pd_mv = v(en_mix)[n]*1e3
let iref_pin_pd_v = v(irefu)[n]
print idd_pd_ua idd_pd_iref_ua vbq_pd_mv vg_cg_pd_mv ib_lna_pd_mv ib_lo_pd_mv en_mix_pd_mv iref_pin_pd_v
.endc
.end
