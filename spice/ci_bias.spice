* Bias for the ci-cell gates, vb is a follower copy of the replica gate voltage

.subckt ci_bias vb vdda vssa

* core, about 0.25 uA a branch
* Every mirror is built from one unit width per pair, so both sides sit in the same model
* bin and the ratios hold at the process corners.
XPdiode pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; weak inversion at 0.25 uA
XPwide ngate pgate degen vdda sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; four times Pdiode
XRdegen vdda degen vssa sky130_fd_pr__res_high_po w=0.35 l=250 ; about 235 kOhm, sets the core current
XNcascode pgate shift mirror_drain vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the Nmirror drain near ngate, takes out the supply
XNmirror mirror_drain ngate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNdiode ngate ngate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up, fast path
* The ramp couples the kick node up and Nkick pulls pgate down, which also charges the
* large replica gate quickly. Nquiet ends the kick once the replica is up. This path only
* acts on a supply that rises within microseconds.
XCstart kick vdda sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 20 fF of coupling
XNkick pgate kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, so the core can take over
XNquiet kick replica vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, clears the kick at the low ff_hot replica voltage

* start-up, static path
* With no core current ngate is at ground, the long pull-up holds st high and Nstart pulls
* pgate down until the core runs, from any state and with the supply held up or ramped
* slowly. Running, ngate turns Nsense on and st sits within mV of ground, and the same
* ngate lowers the pull-up's current (35 nA at tt, 120 nA at ff_hot in the held-start runs).
XPhold1 hold ngate vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; longest length of the kit's bins, two in series keep the running current small
XPhold2 st ngate hold vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; second half of the pull-up
XNsense st ngate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; eight times Ndiode's W/L, holds st low against the pull-up at every corner
XNstart pgate st vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as weak as Nkick, so the core takes over

* replica source level
* The replica source sits on a tap of a Vgs/R divider. Its falling Vgs lowers the cell
* current as the temperature rises, against the core current that grows with it.
XPfeed gs_drain pgate vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; a quarter of the core current
XNgs gs_drain gs_gate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcopy vdda gs_drain gs_gate vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copies the Ngs gate voltage onto the divider
XRtop gs_gate replica_source vssa sky130_fd_pr__res_high_po w=0.35 l=1200 ; about 1.1 MOhm
XRbottom replica_source vssa vssa sky130_fd_pr__res_high_po w=0.35 l=60 ; tap near 5 %, sets the temperature slope
XCcomp gs_drain vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; dominant pole of the Ngs and Ncopy loop

* replica and follower
XPreplica shift pgate vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; a quarter of the core current
XNshift shift shift replica vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; level shift, same density as Nfollow
XNreplica replica replica replica_source vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=197 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the cell device, count sets the cell current
XNfollow vdda shift vb vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 28 times Nshift for 28 times its current, L 2 keeps its gate small so vb settles fast under the clocked load
XNsink vb ngate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; seven times Ndiode, 1.75 uA
XCshift shift vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds the follower gate while the cell gates charge
XCvb vb vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; about 1.6 pF, supplies the first gate charge

.ends ci_bias
