held resistor noise
.temp 85
.param hold=0
Vs a 0 dc 0 ac 1
Rs a out 50 dtemp={hold}
.control
set filetype=ascii
noise v(out) vs lin 1 1e6 1e6 1
setplot noise1
write held_noise.raw
.endc
.end
