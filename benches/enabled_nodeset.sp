* ENABLED OPERATING POINT
* A first guess for the decks that start enabled. Without it, up to 4 of 20 mismatch samples
* at tt, and the stability run at ss_cold, lost their operating point, the VBIC quad stalling Newton.
.nodeset v(xdut.vbq)=0.97 v(xdut.vg_cg)=0.5 v(xdut.xcore.e3)=0.19 v(xdut.xcore.e4)=0.19
.nodeset v(ifp)=0.97 v(ifn)=0.97 v(xdut.xcore.bp)=0.97 v(xdut.xcore.bn)=0.97
