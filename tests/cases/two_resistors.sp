two resistors into one output, noise summary per generator
Vs in 0 dc 0 ac 1
Rs in out 50
Rl out 0 150
Rl_2 out 0 300
.control
set filetype=ascii
noise v(out) vs lin 3 1e6 3e6 1
setplot noise1
write forms.raw
.endc
.end
