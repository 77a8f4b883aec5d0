mote-quad front end: pad, lna and transformer into the common-gate stand-in, ac and noise
.include ip/pad_rf.sp
.include ip/lna.sp
.include ip/xfmr.sp

.param lg=9.5n

* RF SOURCE AND BOARD
* EMF 2 V, so the available amplitude is 1 V and G reads directly in A/V.
Vrf src 0 dc 0 ac 2
Rrf src port 50 temp=16.85              ; held at 290 K for the noise figure
Lg port nlg {lg}
Rlg nlg rfin {lg*2.44e9*6.2832/30}      ; Q 30

* SUPPLY
Vlna vlna 0 {vdd}
Llna vlna nlna 1n
Rlna nlna vdd_lna 0.5

* BIAS CURRENT, PTAT over rppd
* ib = 50 uA x (T / 300.15 K) x (R at tt and 27 C / R), as from the bias block
Vref rref 0 1
Xref rref 0 0 rppd w=1u l=20u           ; 5208 ohm at tt and 27 C
Bptat kt 0 V=((temper+273.15)/300.15)*(-i(Vref))*5208.4
Rkt kt 0 1g
Bib 0 ib I=50u*v(kt)
Cib ib 0 0.1p                           ; mirror output estimate

* DEVICE UNDER TEST
Xpad rfin pad vdd_lna 0 pad_rf
Xlna pad out ib vdd_lna 0 lna
Xxf out vdd_lna sp sn 0 xfmr
Iout 0 out dc 0 ac 0                    ; tank probe

* COMMON-GATE STAND-IN
* 1.0 mA per side at tt, scaled as ib; the servo holds a replica at the pair's VDS.
Bcg 0 dr I=1m*v(kt)
XMr dr gr sr 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
Rsr sr 0 1.5                            ; one secondary half
Bgr gr 0 V=0.3+0.6/(1+exp(-2000*(v(dr)-0.18)))
Rg3 gr g3 10k
Rg4 gr g4 10k
XM3 d3 g3 sp 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
XM4 d4 g4 sn 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
XCx3 g3 sn cap_cmim w=36.5u l=36.5u     ; 2 pF boost
XCx4 g4 sp cap_cmim w=36.5u l=36.5u
Vd3 d3 0 0.18                           ; quad emitters
Vd4 d4 0 0.18
Hs3 o3 0 Vd3 1                          ; noise output, 1 V per A
Hs4 o4 0 Vd4 1

.control
op
let i_lna_ma = -i(Vlna)*1e3
let i_cg_ma = -i(Vd3)*1e3
let ib_ua = 50*v(kt)
let vds_m1 = v(xlna.d1)-v(xlna.s1)
echo "i_lna_ma = $&i_lna_ma"
echo "i_cg_ma = $&i_cg_ma"
echo "ib_ua = $&ib_ua"
echo "vds_m1_v = $&vds_m1"

* band: G and S11
* G is the secondary's loop current, half the differential drain current, per 1 V available.
ac lin 11 2.4e9 2.4835e9
let g = abs((i(Vd4)-i(Vd3))/2)
let zin = v(port)/(-i(Vrf))
let s11 = db((zin-50)/(zin+50))
let g_min = vecmin(g)
let g_max = vecmax(g)
let s11_max = vecmax(s11)
let gain_est = 20*log10(4/pi*180*g_min)
echo "g_min_asv = $&g_min"
echo "g_max_asv = $&g_max"
echo "s11_max_db = $&s11_max"
echo "gain_est_db = $&gain_est"

* loaded Q of the primary, from the tank impedance with the source quiet
alter Vrf ac=0
alter Iout ac=1
ac lin 301 1.5e9 4.5e9
let zo = mag(v(out))
let zpk = vecmax(zo)
let zh = zpk/sqrt(2)
meas ac flo when zo=zh rise=1
meas ac fhi when zo=zh fall=1
let q_loaded = sqrt(flo*fhi)/(fhi-flo)
echo "z_tank_ohm = $&zpk"
echo "q_loaded = $&q_loaded"

* noise figure at the cg drains, source at 290 K
alter Vrf ac=2
alter Iout ac=0
noise v(o4,o3) Vrf lin 3 2.40e9 2.48e9 1
setplot previous
let f = inoise_spectrum[1]*inoise_spectrum[1]/(4*1.380649e-23*290*50)
let nf = 10*log10(f)
let tot = onoise_spectrum[1]*onoise_spectrum[1]
let rb_share = 100*onoise_n.xlna.xrb.nr1[1]*onoise_n.xlna.xrb.nr1[1]/tot
let cg_share = 100*(onoise_n.xm3.nsg13_lv_nmos[1]*onoise_n.xm3.nsg13_lv_nmos[1]+onoise_n.xm4.nsg13_lv_nmos[1]*onoise_n.xm4.nsg13_lv_nmos[1]+onoise_rg3[1]*onoise_rg3[1]+onoise_rg4[1]*onoise_rg4[1])/tot
let nf_no_cg = 10*log10(f*(1-cg_share/100))
echo "nf_db = $&nf"
echo "nf_no_cg_db = $&nf_no_cg"
echo "rb_noise_pct = $&rb_share"
echo "cg_noise_pct = $&cg_share"
.endc
.end
