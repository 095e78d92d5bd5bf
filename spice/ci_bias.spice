* Bias for the ci-cell gates, vb is a follower copy of the replica gate voltage

.subckt ci_bias vb vdda vssa

* core, about 0.25 uA a branch
XPdiode pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; W/L 10, weak inversion at 0.25 uA
XPwide ngate pgate degen vdda sky130_fd_pr__pfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; four times Pdiode
XRdegen vdda degen vssa sky130_fd_pr__res_high_po w=0.35 l=250 ; about 235 kOhm, sets the core current
XNmirror pgate ngate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, tolerates the drain voltage difference
XNdiode ngate ngate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, tolerates the drain voltage difference

* start-up
* The ramp couples the kick node up and Nkick pulls pgate down, which also charges the
* large replica gate quickly. Nquiet ends the kick once the replica is up. The kick only
* acts on a rising supply, so a bias that stops with the supply held up does not restart.
XCstart kick vdda sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 20 fF of coupling
XNkick pgate kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, so the core can take over
XNquiet kick replica vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, clears the kick at the low ff_hot replica voltage

* replica and follower
XPreplica shift pgate vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; a quarter of the core current
XNshift shift shift replica vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; level shift, same density as Nfollow
XNreplica replica replica vssa vssa sky130_fd_pr__nfet_01v8 w=370 l=1 nf=1 ad=107.3 as=107.3 pd=740.58 ps=740.58 ; cell L, width sets the cell current near 2 nA a unit
XNfollow vdda shift vb vssa sky130_fd_pr__nfet_01v8 w=112 l=2 nf=1 ad=32.48 as=32.48 pd=224.58 ps=224.58 ; 28 times Nshift for 28 times its current
XNsink vb ngate vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; seven times Ndiode, 1.75 uA
XCshift shift vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds the follower gate while the cell gates charge
XCvb vb vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; about 1.6 pF, supplies the first gate charge

.ends ci_bias
