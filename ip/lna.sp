.subckt lna in out ib vdd vss

* DC BLOCK
* Part of the input match. Its 65 ohm in band puts Lg at 9.5 nH.
XCdc gx in cap_cmim w=25.8u l=25.8u     ; 1.0 pF, bottom plate on the pad side
Cbot in vss 7.5f                        ; MIM bottom plate estimate
Cwin in vss 10f                         ; wire estimate, pad to lna
Rgate gx g 1                            ; gate finger and via resistance estimate

* INPUT DEVICE
* Cgd is 0.1 of the 0.23 pF at the gate, so padding would only lower the real part.
XM1 d1 g s1 vss sg13_lv_nmos w=200u l=0.13u ng=100 as=38.6p ad=38.0p ps=242.6u pd=238.0u

* DEGENERATION COIL, lumped model
* 1.2 nH because the 150 fF of pad, ESD and wire at the pad halves the real part
* seen from the board.
Ldeg s1 sdeg 1.2n
Rdeg sdeg vss 2.3                       ; Q 8 at 2.44 GHz
Cdeg s1 vss 5f                          ; winding estimate

* CASCODE
XM2 out vdd d1 vss sg13_lv_nmos w=200u l=0.13u ng=100 as=38.6p ad=38.0p ps=242.6u pd=238.0u

* TANK AND GAIN SETTING
* Ct is 0.22 of about 0.5 pF at out, the rest is M2 and the primary.
* Rsh sets G and holds the loaded Q of the primary near 1.
XCt out vdd cap_cmim w=12.1u l=12.1u    ; 0.22 pF
XRsh out vdd vss rppd w=2u l=3.6u       ; 500 ohm
Cwout out vss 20f                       ; wire estimate, lna to primary

* GATE BIAS
* Rb is the input's only loss below 1 GHz. Above about 15 kohm the two-port
* falls below K = 1 near 350 MHz at ff, 85 C with wcs passives.
XMb ib ib sb vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRsb sb vss vss rppd w=2u l=0.62u       ; 115 ohm, 50 x the coil's series drop
XCb ib vss cap_cmim w=26u l=26u         ; 1 pF, bias line filter
XRb ib gx vss rppd w=0.5u l=23u         ; 12 kohm, 2 % of the output noise

* SUPPLY DECOUPLING
* Damped, because 10 pF alone rings with the 1 nH supply bond near 1.5 GHz and
* the cascode gate then sees an inductive supply.
XCdec vdd ndec cap_cmim w=80u l=80u     ; 10 pF
XRdec ndec vss vss rsil w=5u l=7u       ; 12 ohm

.ends lna
