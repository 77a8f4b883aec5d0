.subckt xfmr p1 p2 sp sn ct

* PRIMARY, 4 turns, lumped model
Lpri p1 xp 7n
Rpri xp p2 13.4                         ; Q 8 at 2.44 GHz

* SECONDARY, 2 turns as two coupled halves, lumped model
* Each half is Lp/16. With 0.8 between the halves the winding is 1.58 nH.
Lsa sp xa 0.4375n
Rsa xa ct 1.51                          ; Q 8 for the whole winding
Lsb ct xb 0.4375n
Rsb xb sn 1.51

* COUPLING
* 0.7115 to each half is 0.75 to the whole secondary.
Kpa Lpri Lsa 0.7115
Kpb Lpri Lsb 0.7115
Kab Lsa Lsb 0.8

* WINDING CAPACITANCE, estimates
Cwp p1 p2 25f                           ; primary turn to turn
Cws sp sn 10f                           ; secondary turn to turn
Cps1 p1 sp 25f                          ; primary to secondary, interleaved
Cps2 p2 sn 25f

* SUBSTRATE, estimates
* Returned to ct, which is vss in the top.
Cxp1 p1 np1 50f
Rxp1 np1 ct 200
Cxp2 p2 np2 50f
Rxp2 np2 ct 200
Cxsp sp nsp 20f
Rxsp nsp ct 200
Cxsn sn nsn 20f
Rxsn nsn ct 200

.ends xfmr
