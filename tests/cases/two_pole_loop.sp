* TWO-POLE LOOP
* ideal elements; loop gain gm*r1/3 with poles at f1 and f2, the forward input loaded by rin
.param gm=1m r1=3Meg f1=1k f2=1Meg sign=1
.subckt two_pole out
G1 n1 0 in 0 {gm}
R1 n1 0 {r1}
C1 n1 0 {1/(2*3.14159265358979*r1*f1)}
E2 b 0 n1 0 {sign}
R2 b n2 1k
C2 n2 0 {1/(2*3.14159265358979*1k*f2)}
E3 out 0 n2 0 1
Rout out ret 1k
Rseries ret in 1k
Rin in 0 1k
.ends two_pole
