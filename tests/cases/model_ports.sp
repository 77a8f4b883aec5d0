mote_quad model: operating point, RF port impedance and static conversion with the LO held on
.param gain_db=20 iip3_v=0.1 im3_phase=180 vlim=0.05 if_noise=0 rin=40 cin=1.2p rout=180 vcm=0.95 lo_width=0.05 f_rf=2.44g
* one RF source an instance, each with its own current probe
V1 rf1 0 dc 0 ac 1
V2 rf2 0 dc 0 ac 1
V3 rf3 0 dc 0 ac 1
* LO held at +0.4 V differential, far beyond lo_width, so the switching function is +1
Vlop lop 0 dc 0.4
Vlon lon 0 dc 0
* IF open
N1 rf1 lop lon if1p if1n 0 mq
* IF loaded with rout per side to vss
N2 rf2 lop lon if2p if2n 0 mq
Rl2p if2p 0 {rout}
Rl2n if2n 0 {rout}
* LO pins swapped: the switching function is -1
N3 rf3 lon lop if3p if3n 0 mq
.model mq mote_quad gain_db={gain_db} iip3_v={iip3_v} im3_phase={im3_phase} f_rf={f_rf} vlim={vlim}
+ if_noise={if_noise} rin={rin} cin={cin}
+ rout={rout} vcm={vcm} lo_width={lo_width}
.control
set filetype=ascii
op
write model_ports_op.raw v(if1p) v(if1n) v(if2p) v(if2n)
ac lin 1 2.44e9 2.44e9
write model_ports_ac.raw v(rf1) i(v1) v(if1p) v(if1n) v(if2p) v(if2n) v(if3p) v(if3n)
.endc
.end
