* core: conversion transimpedance of the mixer core alone, 10 MHz test IF, two IF periods
.include ip/xfmr.sp
.include benches/board.sp
.param flo=2.438e9 fif=10e6
* the cascode drain current at -60 dBm available, 74 mA/V x 0.316 mV
.param irf=23.5u
.csparam fif={fif}
.csparam irf={irf}

Xsup vdd_lna vdd_mix vdd_lo vdd_bias 0 supplies

* SOURCE NETWORK
* The LNA's output as a Norton source at the primary: the cascode drain current at the test RF,
* with the output network of ip/lna.sp at out beside it, 0.39 pF (146 fF of the cascode's drain,
* Ct 0.22 pF, 20 fF of wire) and its 500 ohm tank resistor. In the LNA the cascode's gate rides on
* vdd_lna, which this network leaves out: driven at the same point, the whole chain reads 0.8 to
* 1.0 dB lower (docs/notes.md).
* The RF is a voltage, so that the wake-up quiets it, turned into the current by Grf.
Vrf rf 0 dc 0 sin(0 1 {flo+fif})
Grf p1 0 rf 0 {irf}
* M2's drain admittance at 2.448 GHz, gate and rails ideal, input on the board's 50 ohm (AC run
* of ip/lna.sp cut at the cascode's drain, tt): 146 fF and 2.6 kohm; 140 fF and 3.3 kohm at
* ss_cold, 152 fF and 2.2 kohm at ff_hot. Its resistance is kept, a sixth of Rsh's conductance,
* and returns to the supply so that it carries no DC.
Ccas p1 0 146f
Rcas p1 vdd_lna 2.6k
* TANK OF IP/LNA.SP
* Rsh stays: without it the figure read about 4 dB high.
XCt p1 vdd_lna cap_cmim w=12.1u l=12.1u
XRsh p1 vdd_lna 0 rppd w=2u l=3.6u
Cwout p1 0 20f
* supply decoupling of ip/lna.sp, the primary's return
XCdec vdd_lna ndec cap_cmim w=80u l=80u
XRdec ndec 0 0 rsil w=5u l=7u
Xxfmr p1 vdd_lna xsp xsn 0 xfmr
* CG source currents
Vsp sp xsp 0
Vsn sn xsn 0
Csp sp 0 30f
Csn sn 0 30f

* BIAS PINS
* vg from a search at the transient's own starting point (LO static), then held. The bias block
* runs its CG replica (1/16 of the device) at 12.5 units of 5 uA, a quarter of its PTAT core
* current each, so the pair takes 50 times that current a side: 0.96 mA at tt, 0.74 mA at ss_cold,
* 1.26 mA at ff_hot.
Vvg vg 0 0.52
* vbq: the bias block's replica, VBE of an npn13G2 at the quad's density plus the PTAT offset
* across R2, which the bias block takes from four units of its PTAT current through the NMOS
* mirror copied here. dVBE of its 1:8 pair is UT ln 8, across R1 of the same kit resistor.
Bdv ndv 0 V=1.380649e-23*(temper+273.15)/1.602176634e-19*ln(8)
XR1 ndv nr1 0 rppd w=1u l=10.65u b=0
Vr1 nr1 0 0
Funit 0 ngp Vr1 0.25
XMNP ngp ngp 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNOF nofd ngp 0 0 sg13_lv_nmos w=4u l=2u ng=4 as=0.96p ad=0.76p ps=7.92u pd=5.52u
Vnof nb nofd 0
XR2 rep nb 0 rppd w=1u l=35u b=0
XQR rep nb 0 0 npn13G2 Nx=1 selft=0
* 62.5 uA for QR, as in the bias block, and the offset current for R2
Iqr 0 rep 62.5u
Fofs 0 rep Vnof 1
Evbq vbq 0 rep 0 1

* LO reference, with the output resistance of board.sp's iref_src
Iib vdd_bias ib 30u
Rib ib 0 10meg
* en_mix; measure/enabled.py steps it up from power-down for the nodeset
Ven en 0 {vdd}

* LO AND IF LOAD
Xlo lop lon 0 lo_src flo={flo}
Xload ifp ifn 0 if_load

xdut sp sn ifp ifn lop lon vg vbq vbq ib en vdd_mix vdd_lo 0 mixer_core

.save v(ifp) v(ifn) i(vsp) i(vsn) v(vg) v(vbq) i(vr1)
.control
* VG SEARCH
* secant on the mean CG current, a fixed count of operating points; each op opens a new plot,
* so the values cross between them as strings
set vga = 0.52
set vgb = 0.53
alter vvg dc = $vga
op
let cg = (i(vsp)+i(vsn))/2
set ia = "$&cg"
repeat 8
  alter vvg dc = $vgb
  op
  let icg = 50*i(vr1)
  let cg = (i(vsp)+i(vsn))/2
  if abs(cg - $ia) > 1e-12
    let vgn = $vgb + (icg - cg)*($vgb - $vga)/(cg - $ia)
    set vga = $vgb
    set ia = "$&cg"
    set vgb = "$&vgn"
  end
end
alter vvg dc = $vgb
op
let cg_static_ma = 1e3*(i(vsp)+i(vsn))/2
let cg_target_ma = 1e3*50*i(vr1)
let vgv = v(vg)
let vbqv = v(vbq)
echo fif = $&fif > core.params
echo irf = $&irf >> core.params
echo vg_v = $&vgv >> core.params
echo vbq_v = $&vbqv >> core.params
echo cg_static_ma = $&cg_static_ma >> core.params
echo cg_target_ma = $&cg_target_ma >> core.params
tran 5p 200n 0 5p
set wr_singlescale
set wr_vecnames
wrdata core.dat v(ifp) v(ifn) i(vsp) i(vsn)
.endc
.end
