.subckt pad_rf pin pad vdd vss

* BOND WIRE, parasitic model
Lbond pin nbond 1n             ; 1 mm gold wire
Rbond nbond pad 0.1            ; skin-effect loss at 2.4 GHz

* PAD, parasitic model
Cpad pad nsub 80f              ; 60 x 60 um pad over field oxide
Rsub nsub vss 50               ; substrate loss under the pad

* ESD
Xesd_up vdd pad vss diodevdd_2kv
Xesd_dn vdd pad vss diodevss_2kv

.ends pad_rf
