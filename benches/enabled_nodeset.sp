* ENABLED OPERATING POINT
* A first guess for the decks that start enabled. Without it, 1 to 3 of 20 mismatch samples
* failed their operating point at tt, the VBIC quad stalling Newton from zero.
.nodeset v(xdut.vbq)=0.97 v(xdut.vg_cg)=0.5 v(xdut.xcore.e3)=0.19 v(xdut.xcore.e4)=0.19
.nodeset v(ifp)=0.97 v(ifn)=0.97 v(xdut.xcore.bp)=0.97 v(xdut.xcore.bn)=0.97
