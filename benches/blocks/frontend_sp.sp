mote-quad front end: pad and lna as a two-port, stability factors and reverse isolation
.include ip/pad_rf.sp
.include ip/lna.sp

* PORTS
* Port 1 at the pin, port 2 at the cascode drain; port 2 also feeds the drain at {vdd}.
Vp1 pin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc {vdd} ac 1 portnum 2 z0 50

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
Xpad pin pad vdd_lna 0 pad_rf
Xlna pad out ib vdd_lna 0 lna

.control
op
sp lin 400 50e6 20e9
let a11 = mag(s_1_1)
let a22 = mag(s_2_2)
let p = mag(s_1_2*s_2_1)
let delta = s_1_1*s_2_2-s_1_2*s_2_1
let k = (1-a11*a11-a22*a22+mag(delta)*mag(delta))/(2*p)
let cr = real(s_2_2)-(real(delta)*real(s_1_1)+imag(delta)*imag(s_1_1))
let ci = imag(s_2_2)-(imag(delta)*real(s_1_1)-real(delta)*imag(s_1_1))
let mu = (1-a11*a11)/(sqrt(cr*cr+ci*ci)+p)
let k_min = vecmin(k)
let mu_min = vecmin(mu)
let delta_max = vecmax(mag(delta))
echo "k_min = $&k_min"
echo "mu_min = $&mu_min"
echo "delta_max = $&delta_max"
sp lin 11 2.4e9 2.4835e9
let s12 = vecmax(db(s_1_2))
let s21 = vecmin(db(s_2_1))
let iso = s21-s12
echo "s12_max_db = $&s12"
echo "s21_min_db = $&s21"
echo "isolation_db = $&iso"
.endc
.end
