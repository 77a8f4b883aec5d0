mote-quad front end: ring-down after a current kick into the primary and into sp
.include ip/pad_rf.sp
.include ip/lna.sp
.include ip/xfmr.sp

.param lg=9.5n

* RF SOURCE AND BOARD, quiet
Vrf src 0 dc 0
Rrf src port 50
Lg port nlg {lg}
Rlg nlg rfin {lg*2.44e9*6.2832/30}      ; Q 30

* SUPPLY
Vlna vlna 0 {vdd}
Llna vlna nlna 1n
Rlna nlna vdd_lna 0.5

* BIAS CURRENT, PTAT over rppd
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

* COMMON-GATE STAND-IN
Bcg 0 dr I=1m*v(kt)
XMr dr gr sr 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
Rsr sr 0 1.5                            ; one secondary half
Bgr gr 0 V=0.3+0.6/(1+exp(-2000*(v(dr)-0.18)))
Cdr dr 0 1n                             ; slows the servo loop for the transient
Rg3 gr g3 10k
Rg4 gr g4 10k
XM3 d3 g3 sp 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
XM4 d4 g4 sn 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
XCx3 g3 sn cap_cmim w=36.5u l=36.5u     ; 2 pF boost
XCx4 g4 sp cap_cmim w=36.5u l=36.5u
Vd3 d3 0 0.18                           ; quad emitters
Vd4 d4 0 0.18

* KICKS, 50 ps and 1 mA, into the primary at 1 ns and into sp at 31 ns
Ikp 0 out pwl(0 0 1n 0 1.01n 1m 1.05n 1m 1.06n 0)
Iks 0 sp pwl(0 0 31n 0 31.01n 1m 31.05n 1m 31.06n 0)

.tran 5p 61n
.save v(out) v(sp) v(sn) v(pad) v(xlna.g) i(Vd3) i(Vd4)

.control
run
let vo = v(out)
let vd = v(sp)-v(sn)
let gp = v(xlna.g)
meas tran vo0 avg vo from=0.2n to=0.9n
meas tran vd0 avg vd from=0.2n to=0.9n
meas tran gp0 avg gp from=0.2n to=0.9n
let dvo = abs(vo-vo0)
let dvd = abs(vd-vd0)
let dgp = abs(gp-gp0)
meas tran po_a max dvo from=1n to=6n
meas tran po_b max dvo from=21n to=26n
meas tran pd_a max dvd from=1n to=6n
meas tran pd_b max dvd from=21n to=26n
meas tran pg_a max dgp from=1n to=6n
meas tran pg_b max dgp from=21n to=26n
meas tran so_a max dvo from=31n to=36n
meas tran so_b max dvo from=51n to=56n
meas tran sd_a max dvd from=31n to=36n
meas tran sd_b max dvd from=51n to=56n
let ring_primary = 20*log10(po_b/po_a)
let r2 = 20*log10(pd_b/pd_a)
let r3 = 20*log10(pg_b/pg_a)
if r2 > ring_primary
  let ring_primary = r2
end
if r3 > ring_primary
  let ring_primary = r3
end
let ring_sp = 20*log10(so_b/so_a)
let r4 = 20*log10(sd_b/sd_a)
if r4 > ring_sp
  let ring_sp = r4
end
echo "ring_primary_db = $&ring_primary"
echo "ring_sp_db = $&ring_sp"
.endc
.end
