matched pad noise
.temp 85
.param loss_db=6 hold=0 pad_dtemp=0
.param k={pwr(10, loss_db/20)}
Vs in 0 dc 0 ac 1
Rs in a 50 dtemp={hold}
R1 a m {50*(k-1)/(k+1)} dtemp={pad_dtemp}
R2 m 0 {100*k/(k*k-1)} dtemp={pad_dtemp}
R3 m out {50*(k-1)/(k+1)} dtemp={pad_dtemp}
.control
set filetype=ascii
ac lin 1 1e6 1e6
let gain = mag(v(out))
print gain
noise v(out) vs lin 1 1e6 1e6 1
setplot noise1
write pad_noise.raw
.endc
.end
