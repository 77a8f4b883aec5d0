noise output forms
Vs in 0 dc 0 ac 1
Rs in out 50
Rl out 0 150
Rl_2 out 0 300
.control
set filetype=ascii
noise v(out) vs lin 3 1e6 3e6 1
setplot noise1
write forms.raw
print frequency onoise_spectrum onoise_rs onoise_rl onoise_rl_2 > forms_print.txt
set wr_singlescale
set wr_vecnames
wrdata forms_wrdata.txt onoise_spectrum onoise_rs onoise_rl onoise_rl_2
.endc
.end
