* Capacitor reader case: continuation lines, inline comments, suffixes and nested names
.subckt first a b c
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=3 $ top plate on a
XC2 b c
+ sky130_fd_pr__cap_mim_m3_1 l=1.5 w=2.5
Cw0 a 0 3f ; wire load
Cw1 b c 1.25e-16
XM1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends first
* a capacitor outside every subcircuit is not read
C9 x y 1p
.subckt second p q
Cp p q 2.5FF
.ends second
