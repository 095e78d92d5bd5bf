* Bias for the ci-cell gates

.subckt ci_bias vb vdda vssa

* core
XPdiode pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPwide ngate pgate degen vdda sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRdegen vdda degen vssa sky130_fd_pr__res_high_po w=0.35 l=250
XNmirror pgate ngate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNdiode ngate ngate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
XCstart kick vdda sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XNkick pgate kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNquiet kick ngate vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica and follower
XPreplica shift pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNshift shift shift replica vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNreplica replica replica vssa vssa sky130_fd_pr__nfet_01v8 w=528 l=1 nf=1 ad=153.12 as=153.12 pd=1056.58 ps=1056.58
XNfollow vdda shift vb vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNsink vb ngate vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCshift shift vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCvb vb vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends ci_bias
