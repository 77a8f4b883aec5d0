* bias_iq block: power-down current with enable low, read at 85 C in ff_hot
.include ip/bias_iq.sp
.option method=gear reltol=1e-4

* what bias_iq sees of the variant with enable low: the LNA replica, both LO tail mirrors, the
* divider's tail mirror, four quad bases and four CG gates behind their feeds
.subckt bias_iq_pdload ib_lna vg_cg vbq ib_lo ib_lo2 ib_div vss
XML ib_lna ib_lna vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; LNA replica diode
XMO ib_lo ib_lo vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; I core's LO tail diode
XMO2 ib_lo2 ib_lo2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; Q core's LO tail diode
XMDV ib_div ib_div vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; divider tail mirror stand-in
XRBI vbq bi vss rppd w=0.5u l=3.6u b=0  ; I core base feed, 2 kohm
XRBQ vbq bq vss rppd w=0.5u l=3.6u b=0  ; Q core base feed, 2 kohm
XQ1 vss bi vss vss npn13G2 Nx=8 selft=0  ; quad bases
XQ2 vss bi vss vss npn13G2 Nx=8 selft=0
XQ3 vss bq vss vss npn13G2 Nx=8 selft=0
XQ4 vss bq vss vss npn13G2 Nx=8 selft=0
XRGI vg_cg gi vss rppd w=0.5u l=9.3u b=0  ; I core gate feed
XRGQ vg_cg gq vss rppd w=0.5u l=9.3u b=0  ; Q core gate feed
XM3 vss gi vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u  ; CG gates
XM4 vss gi vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XM5 vss gq vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XM6 vss gq vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
.ends bias_iq_pdload

* en low, iref off
Vsup vs 0 {vdd}
Rsup vs vsl 0.5
Lsup vsl vdda 1n
Ven en 0 0
Rref iref 0 10meg
Cref iref 0 2p
Xa iref en ib_lna vg_cg vbq ib_lo ib_lo2 ib_div en_mix vdda 0 bias_iq
Xla ib_lna vg_cg vbq ib_lo ib_lo2 ib_div 0 bias_iq_pdload

* en low, iref running into the dummy diode
Vsu vsu 0 {vdd}
Rsu vsu vsul 0.5
Lsu vsul vddu 1n
Venu enu 0 0
Irefu 0 irefu 10u
Rrefu irefu 0 10meg
Crefu irefu 0 2p
Xu irefu enu ib_lna_u vg_cg_u vbq_u ib_lo_u ib_lo2_u ib_div_u en_mix_u vddu 0 bias_iq
Xlu ib_lna_u vg_cg_u vbq_u ib_lo_u ib_lo2_u ib_div_u 0 bias_iq_pdload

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
