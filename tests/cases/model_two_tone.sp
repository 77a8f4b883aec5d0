mote_quad model: two-tone, tones 2 and 3 MHz above the LO, IM3 at 1 and 4 MHz, IF open
.param gain_db=20 iip3_v=0.1 im3_phase=180 vlim=0.05 if_noise=0 rin=50 cin=1p rout=180 vcm=1 lo_width=0.05 vrf=5m f_rf=2.44g
.include ROOT/benches/board.sp
* two low-impedance tones in series, equal amplitude per tone
Vrf1 rfin m sin(0 {vrf} 2.440e9)
Vrf2 m 0 sin(0 {vrf} 2.441e9)
Xlo lop lon 0 lo_src
N1 rfin lop lon ifp ifn 0 mq
.model mq mote_quad gain_db={gain_db} iip3_v={iip3_v} im3_phase={im3_phase} f_rf={f_rf} vlim={vlim}
+ if_noise={if_noise} rin={rin} cin={cin}
+ rout={rout} vcm={vcm} lo_width={lo_width}
* the IF sits at vcm, and Newton accepts an error of reltol * vcm on each side (1 mV at the
* default reltol): tight tolerances keep the IF, and IM3 60 dB below it, exact
.options reltol=1e-6 vntol=1e-9
.control
set filetype=ascii
* 2 ps steps resolve the LO crossing, which tanh(v/lo_width) makes 5 ps long on the 40 ps
* edges (at 5 ps IM3 reads 1.3 to 1.5 dB high); 5 ns of settle, then 1 us, one period of
* every IF product
tran 2p 1005n 0 2p
write model_two_tone.raw v(ifp) v(ifn)
.endc
.end
