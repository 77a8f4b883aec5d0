* a transconductor into a tank with a coupled secondary, to test the cut of a two-block cascade
* (the cut current is the transconductor's, read by Vcut; the tank's own current stays outside it)
.param drive_v=1 drive_i=0
Vin in 0 dc 0 ac {drive_v}
G1 d 0 in 0 -0.05
Iinj 0 d dc 0 ac {drive_i}
Vcut d out 0
Ct out 0 1p
Lp out 0 4.25n
Rt out 0 500
Ls sec 0 1.06n
K1 Lp Ls 0.75
Rl sec 0 50
.control
ac lin 1 2.44e9 2.44e9
let chain = abs(v(sec))
let cut = abs(i(vcut))
let tank = abs(i(lp))
print chain cut tank
alterparam drive_v = 0
alterparam drive_i = 1
reset
ac lin 1 2.44e9 2.44e9
let out_per_cut = abs(v(sec))/abs(i(vcut))
let out_per_tank = abs(v(sec))/abs(i(lp))
print out_per_cut out_per_tank
.endc
.end
