mote-quad front end: lna current with ib off and its settling after ib steps on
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

* BIAS CURRENT, PTAT over rppd, off until 100 ns, then on in 1 ns
Vref rref 0 1
Xref rref 0 0 rppd w=1u l=20u           ; 5208 ohm at tt and 27 C
Bptat kt 0 V=((temper+273.15)/300.15)*(-i(Vref))*5208.4
Rkt kt 0 1g
Von on 0 pwl(0 0 100n 0 101n 1)
Bib 0 ib I=50u*v(kt)*v(on)
Cib ib 0 0.1p                           ; mirror output estimate
Rib ib 0 100meg                         ; mirror output resistance estimate

* DEVICE UNDER TEST
Xpad rfin pad vdd_lna 0 pad_rf
Xlna pad out ib vdd_lna 0 lna
Xxf out vdd_lna sp sn 0 xfmr
Rct_load sp 0 25                        ; common-gate input, one side
Rcn_load sn 0 25

.tran 0.2n 1.1u
.save i(Vlna) v(xlna.g) v(ib)

.control
run
let ilna = -i(Vlna)
meas tran i_off avg ilna from=50n to=95n
meas tran i_on avg ilna from=1.0u to=1.1u
let dev = abs(ilna-i_on)/i_on
meas tran t_last when dev=0.01 cross=last
let settle = (t_last-100n)*1e9
let ioff_na = i_off*1e9
let ion_ma = i_on*1e3
echo "i_off_na = $&ioff_na"
echo "i_on_ma = $&ion_ma"
echo "settle_1pct_ns = $&settle"
.endc
.end
