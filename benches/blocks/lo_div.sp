lo_div: CML divide-by-2 into two mixer cores' LO inputs; swing, division, quadrature, static clock, current
.include ip/lo_div.sp
.include ip/mixer_core.sp
.option method=gear reltol=1e-4

* CLOCK
* 2 f_LO as the board drives it: a square per side with 40 ps edges from 50 ohm, both sides at
* the common midpoint at t = 0. Two unit squares, at the band's top and bottom; their amplitudes
* (a1, a2: per side, 0.2 V is the nominal 0.4 V p-p) are DC sources that the control block alters.
* a3 switches a clock of amplitude k3 on at 1.1 us, after the static-clock run.
.param fhi=4.963e9 flo=4.796e9 vmid=0.6
.param thi={1/fhi} tlo={1/flo}
.csparam fhi={fhi}
.csparam flo={flo}
Vs1 sq1 0 pwl(0 0 20p 1 {thi/2-20p} 1 {thi/2+20p} -1 {thi-20p} -1 {thi+20p} 1) r=20p
Vs2 sq2 0 pwl(0 0 20p 1 {tlo/2-20p} 1 {tlo/2+20p} -1 {tlo-20p} -1 {tlo+20p} 1) r=20p
Vst st 0 pwl(0 0 1.1u 0 1.1001u 1)
Va1 a1 0 0.2
Va2 a2 0 0
Vk3 k3 0 0
Bp cp 0 V={vmid}+(v(a1)+v(k3)*v(st))*v(sq1)+v(a2)*v(sq2)
Bn cn 0 V={vmid}-(v(a1)+v(k3)*v(st))*v(sq1)-v(a2)*v(sq2)
Rcp cp clkp 50
Rcn cn clkn 50

* SUPPLIES AND BIAS
* The divider on a source of its own, so that its current is read alone; the cores' vdd_lo and
* vdd_mix on others. en is high from the start (ken = 1) or steps up at 20 ns (ken = 0); the
* 20 uA reference follows en, as bias_iq's ib_div does, with 10 Mohm of output resistance. The
* cores stay enabled (encore), so that their LO inputs load the divider as they do in operation and
* the static run does not start from their cold power-down point, which stalls the transient
* ('timestep too small', xq1) at ss_cold.
Vdiv vdd_div 0 {vdd}
Vlo vdd_lo 0 {vdd}
Vmix vdd_mix 0 {vdd}
Vken ken 0 1
Ves es 0 pwl(0 0 20n 0 20.1n 1)
Ben en 0 V={vdd}*max(v(ken), v(es))
Vencore encore 0 {vdd}
Bib 0 ib I=20u*v(en)/{vdd}
Rib ib 0 10meg
* a 50 ps kick of 20 uA into ip at 1 ns, in place of the noise that starts a real divider
Ikick 0 ip pwl(0 0 1n 0 1.01n 20u 1.05n 20u 1.06n 0)

Xdiv clkp clkn ip in qp qn ib en vdd_div 0 lo_div

* LOAD: two mixer cores, the I core on ip/in and the Q core on qp/qn
* Each core's LO buffer has its own 30 uA reference, as bias_iq gives it. The CG pairs run 0.5 mA
* a side from current sinks with 10 pF at sp and sn (the secondary's centre tap at vss for the
* LO), vg 0.45 V holds them in saturation; vbp = vbn = 0.96 V, the bias block's vbq.
Vvg vg 0 0.45
Vvbq vbq 0 0.96
Iibi 0 ibi 30u
Ribi ibi 0 10meg
Iibq 0 ibq 30u
Ribq ibq 0 10meg
XcI spi sni ifpi ifni ip in vg vbq vbq ibi encore vdd_mix vdd_lo 0 mixer_core
XcQ spq snq ifpq ifnq qp qn vg vbq vbq ibq encore vdd_mix vdd_lo 0 mixer_core
Ispi spi 0 0.5m
Isni sni 0 0.5m
Ispq spq 0 0.5m
Isnq snq 0 0.5m
Cspi spi 0 10p
Csni sni 0 10p
Cspq spq 0 10p
Csnq snq 0 10p
Rifpi ifpi 0 20k
Rifni ifni 0 20k
Rifpq ifpq 0 20k
Rifnq ifnq 0 20k

* PHASE REFERENCE: Q lagging I by exactly 90 deg at f_LO, read by the same routine as the divider
Vri ri 0 sin(0 0.2 {fhi/2} 0 0 0)
Vrq rq 0 sin(0 0.2 {fhi/2} 0 0 -90)

.save v(ip) v(in) v(qp) v(qn) v(clkp) v(clkn) i(vdiv) v(ri) v(rq) v(en) v(xdiv.co) v(xdiv.r) v(xdiv.rf)

.control
set num_threads=1

* Each clocked run starts with the divider at its static state and the clock switched on at
* t = 0: the detector lets the keepers go within a few ns, the quadrature is within 0.5 deg from
* the first 10 ns and the swing steady by about 20 ns. The figures come from the last 48 periods
* of f_LO of a 110 ns run: each output's p-p, rising crossings of I, Q and the clock (48, 48 and
* 96 when the divider divides by 2), the phase of the f_LO fundamental of Q behind I, and the
* divider's mean supply current.
* cases: 1 nominal 0.4 V p-p a side at 4.963 GHz; 2 half of it, 0.2 V p-p; 3 0.2 V p-p at
* 4.796 GHz; 4 to 8 the amplitude stepped down at 4.963 GHz to find the lowest that divides.
set amin = none
set stillok = 1
foreach c 1 2 3 4 5 6 7 8
  let cc = $c
  set a1 = 0
  set a2 = 0
  set fr = 2.4815e9
  if cc = 1
    set a1 = 0.2
  end
  if cc = 2
    set a1 = 0.1
  end
  if cc = 3
    set a2 = 0.1
    set fr = 2.398e9
  end
  if cc = 4
    set a1 = 0.085
  end
  if cc = 5
    set a1 = 0.07
  end
  if cc = 6
    set a1 = 0.06
  end
  if cc = 7
    set a1 = 0.05
  end
  if cc = 8
    set a1 = 0.04
  end
  alter va1 dc=$a1
  alter va2 dc=$a2
  tran 2p 110n 0 5p
  linearize
  let f = $fr
  let t1 = 110n - 48/f
  let m = time ge t1
  let vi = v(ip)-v(in)
  let vq = v(qp)-v(qn)
  let vc = v(clkp)-v(clkn)
  let wc = cos(2*pi*f*time)
  let ws = sin(2*pi*f*time)
  let phi_i = ph(mean(vi*wc*m) - j(mean(vi*ws*m)))*180/pi
  let phi_q = ph(mean(vq*wc*m) - j(mean(vq*ws*m)))*180/pi
  let lag = phi_i - phi_q
  if lag gt 180
    let lag = lag - 360
  end
  if lag lt -180
    let lag = lag + 360
  end
  let phi_ri = ph(mean(v(ri)*wc*m) - j(mean(v(ri)*ws*m)))*180/pi
  let phi_rq = ph(mean(v(rq)*wc*m) - j(mean(v(rq)*ws*m)))*180/pi
  let lag_ref = phi_ri - phi_rq
  if lag_ref gt 180
    let lag_ref = lag_ref - 360
  end
  if lag_ref lt -180
    let lag_ref = lag_ref + 360
  end
  let n = length(vi)
  let si = vi gt 0
  let sq = vq gt 0
  let sc = vc gt 0
  let mw = m[0,n-2]
  let rise_i = mean(((si[1,n-1] - si[0,n-2]) gt 0)*mw)*(n-1)
  let rise_q = mean(((sq[1,n-1] - sq[0,n-2]) gt 0)*mw)*(n-1)
  let rise_clk = mean(((sc[1,n-1] - sc[0,n-2]) gt 0)*mw)*(n-1)
  let pp_ip = vecmax(v(ip)*m - 10*(1-m)) + vecmax(-v(ip)*m - 10*(1-m))
  let pp_in = vecmax(v(in)*m - 10*(1-m)) + vecmax(-v(in)*m - 10*(1-m))
  let pp_qp = vecmax(v(qp)*m - 10*(1-m)) + vecmax(-v(qp)*m - 10*(1-m))
  let pp_qn = vecmax(v(qn)*m - 10*(1-m)) + vecmax(-v(qn)*m - 10*(1-m))
  let pp_min = pp_ip
  if pp_in lt pp_min
    let pp_min = pp_in
  end
  if pp_qp lt pp_min
    let pp_min = pp_qp
  end
  if pp_qn lt pp_min
    let pp_min = pp_qn
  end
  let idd_ma = mean(-i(vdiv)*m)/mean(m)*1e3
  let det_mv = mean((v(xdiv.r)-v(xdiv.rf))*m)/mean(m)*1e3
  let divides = (rise_i eq 48)*(rise_q eq 48)*(rise_clk eq 96)*(pp_min gt 0.05)
  let err_deg = lag - 90
  let clk_pp = 2*$a1 + 2*$a2
  echo "case $c: clock $&clk_pp V p-p a side at 2 x $fr Hz"
  print rise_i rise_q rise_clk divides pp_ip pp_in pp_qp pp_qn pp_min
  print lag err_deg lag_ref idd_ma det_mv
  if cc = 1
    let nom_pp_min_v = pp_min
    let nom_iq_phase_err_deg = err_deg
    let nom_divides = divides
    let idd_on_ma = idd_ma
    echo "lo_div_nom_pp_min_v = $&nom_pp_min_v"
    echo "lo_div_nom_divides = $&nom_divides"
    echo "lo_div_nom_iq_phase_err_deg = $&nom_iq_phase_err_deg"
    echo "lo_div_idd_on_ma = $&idd_on_ma"
    echo "lo_div_ref_lag_deg = $&lag_ref"
  end
  if cc = 2
    let half_pp_min_v = pp_min
    let half_iq_phase_err_deg = err_deg
    let half_divides = divides
    echo "lo_div_half_pp_min_v = $&half_pp_min_v"
    echo "lo_div_half_divides = $&half_divides"
    echo "lo_div_half_iq_phase_err_deg = $&half_iq_phase_err_deg"
    let half_det_mv = det_mv
    echo "lo_div_half_detector_margin_mv = $&half_det_mv"
  end
  if cc = 3
    let low_pp_min_v = pp_min
    let low_divides = divides
    echo "lo_div_halflow_pp_min_v = $&low_pp_min_v"
    echo "lo_div_halflow_divides = $&low_divides"
  end
  if cc gt 1
    if cc ne 3
      if divides = 1
        if $stillok = 1
          set amin = "$&clk_pp"
        end
      else
        set stillok = 0
      end
    end
  end
end
echo "lo_div_lowest_dividing_clock_vpp = $amin"

* STATIC CLOCK: en steps up at 20 ns with the clock at its DC level; the differential outputs over
* the last 100 ns of the first microsecond, then a 0.2 V p-p clock from 1.1 us must divide.
alter va1 dc=0
alter va2 dc=0
alter vken dc=0
alter vk3 dc=0.1
tran 2p 1.23u 0 20p
let ts = time ge 0.92u
let te = time le 1.02u
let w = ts*te
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)
let drift_i_mv = (vecmax(vi*w - 10*(1-w)) + vecmax(-vi*w - 10*(1-w)))*1e3
let drift_q_mv = (vecmax(vq*w - 10*(1-w)) + vecmax(-vq*w - 10*(1-w)))*1e3
let idd_static_ua = mean(-i(vdiv)*w)/mean(w)*1e6
let static_det_mv = mean((v(xdiv.r)-v(xdiv.rf))*w)/mean(w)*1e3
echo "lo_div_static_detector_margin_mv = $&static_det_mv"
echo "lo_div_static_drift_i_mv = $&drift_i_mv"
echo "lo_div_static_drift_q_mv = $&drift_q_mv"
echo "lo_div_idd_static_ua = $&idd_static_ua"
linearize
let f = 2.4815e9
let t1 = 1.23u - 48/f
let m = time ge t1
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)
let vc = v(clkp)-v(clkn)
let n = length(vi)
let si = vi gt 0
let sq = vq gt 0
let sc = vc gt 0
let mw = m[0,n-2]
let rise_i = mean(((si[1,n-1] - si[0,n-2]) gt 0)*mw)*(n-1)
let rise_q = mean(((sq[1,n-1] - sq[0,n-2]) gt 0)*mw)*(n-1)
let rise_clk = mean(((sc[1,n-1] - sc[0,n-2]) gt 0)*mw)*(n-1)
let pp_ip = vecmax(v(ip)*m - 10*(1-m)) + vecmax(-v(ip)*m - 10*(1-m))
let after_static_divides = (rise_i eq 48)*(rise_q eq 48)*(rise_clk eq 96)*(pp_ip gt 0.05)
print rise_i rise_q rise_clk pp_ip
echo "lo_div_after_static_divides = $&after_static_divides"

* POWER-DOWN: en low and the reference off, at the corner's temperature and at 85 C
alter vk3 dc=0
tran 0.1n 15n
let w = time ge 5n
let idd_off_ua = mean(-i(vdiv)*w)/mean(w)*1e6
echo "lo_div_idd_off_ua = $&idd_off_ua"
option temp=85
tran 0.1n 15n
let w = time ge 5n
let idd_off_85c_ua = mean(-i(vdiv)*w)/mean(w)*1e6
echo "lo_div_idd_off_85c_ua = $&idd_off_85c_ua"
.endc
.end
