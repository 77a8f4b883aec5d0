mote_quad model: differential IF noise, IF open
.param gain_db=20 iip3_v=0.1 im3_phase=180 vlim=0.05 if_noise=20n rin=50 cin=1p rout=180 vcm=1 lo_width=0.05 f_rf=2.44g
V1 rfin 0 dc 0 ac 1
Vlop lop 0 dc 0.4
Vlon lon 0 dc 0
N1 rfin lop lon ifp ifn 0 mq
.model mq mote_quad gain_db={gain_db} iip3_v={iip3_v} im3_phase={im3_phase} f_rf={f_rf} vlim={vlim}
+ if_noise={if_noise} rin={rin} cin={cin}
+ rout={rout} vcm={vcm} lo_width={lo_width}
.control
set filetype=ascii
* 1 kHz to 100 MHz, one point a decade: 1 MHz is the fourth
noise v(ifp,ifn) V1 dec 1 1e3 1e8
setplot noise1
write model_noise.raw onoise_spectrum
.endc
.end
