* ci-cell drivers: window timing, group switches and dummy gate loads

.subckt ci_drive firep0 firep1 firep2 firep3 firep4 halfp firen0 firen1 firen2 firen3 firen4 halfn clk released vb
+ pgate0 pnode0 pgate1 pnode1 pgate2 pnode2 pgate3 pnode3 pgate4 pnode4 phalf_gate phalf_node phalf_middle phalf_stack
+ ngate0 nnode0 ngate1 nnode1 ngate2 nnode2 ngate3 nnode3 ngate4 nnode4 nhalf_gate nhalf_node nhalf_middle nhalf_stack vdda vssa

* clock and release inputs
XNclock_in clock_b clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; wide, its edge closes every gate
XPclock_in clock_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; wide, its edge closes every gate
XNclock_buffer clock clock_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPclock_buffer clock clock_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNreleased_in released_b released vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPreleased_in released_b released vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Cw_clock_b clock_b vssa 4f ; estimated wire load
Cw_clock clock vssa 2f ; estimated wire load

* window opening, about 20 ns after the rising clock
XRdelay clock delay vssa sky130_fd_pr__res_high_po w=0.35 l=300 ; about 280 kOhm, RC near 30 ns with XCdelay
XCdelay delay vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, small to save switching current
XNdelay_sense delay_b delay vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, limits crowbar current on the slow edge
XPdelay_sense delay_b delay vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, limits crowbar current on the slow edge
XNopen1 open delay_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XNopen2 open released_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPopen1 open_stack delay_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; minimum logic
XPopen2 open released_b open_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; minimum logic

* gates rise about 3 ns after the opening, discharge ends about 5 ns later
* The cell gates rise while their capacitor nodes are still held at ground, so the gate
* coupling goes to ground and not into the packet.
XNopen_in open_b open vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPopen_in open_b open vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNready_slow ready_delay open_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, slow into XCready
XPready_slow ready_delay open_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, slow into XCready
XCready ready_delay vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; gate delay load
XNready_inv ready_b ready_delay vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPready_inv ready_b ready_delay vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNready_buffer ready ready_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPready_buffer ready ready_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNlate_slow late_delay ready vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, slow into XClate
XPlate_slow late_delay ready vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, slow into XClate
XClate late_delay vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; discharge hold load
XNlate_inv late late_delay vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPlate_inv late late_delay vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNlate_buffer late_b late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPlate_buffer late_b late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdischarge_gate1 discharge_b open discharge_gate_stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XNdischarge_gate2 discharge_gate_stack late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPdischarge_gate1 discharge_b open vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPdischarge_gate2 discharge_b late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XNdischarge_driver discharge discharge_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak and long, slow fall empties the switch channels to ground
XPdischarge_driver discharge discharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; fast rise into every discharge switch
Cw_discharge discharge vssa 8f ; estimated wire load
* window end, about 160 ns after the gates rise
* The on-time is an RC of res_high_po and MIM, so it scales with R times C. The cell current
* scales with 1/R through the bias, so the packet follows the MIM corner and not the resistor.
* The falling clock still ends the window if the timer has not.
XRtimer ready timer vssa sky130_fd_pr__res_high_po w=0.35 l=990 ; about 930 kOhm, the sense inverter trips after about 0.6 RC
XCtimer timer vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 295 fF, small to save supply current
XNtimer_reset timer ready_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; empties XCtimer while the window is closed
XNtimer_sense expired_b timer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, limits crowbar current on the slow edge
XPtimer_sense expired_b timer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long, trips near half the supply
XNexpired expired expired_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPexpired expired expired_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNgate_on3 gate_on expired vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives every group and dummy gate

XNgate_on1 gate_on clock_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives every group and dummy gate
XNgate_on2 gate_on ready_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives every group and dummy gate
XPgate_on1 gate_on_stack clock_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; drives every group and dummy gate
XPgate_on2 gate_on_stack2 ready_b gate_on_stack vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; drives every group and dummy gate
XPgate_on3 gate_on expired gate_on_stack2 vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; drives every group and dummy gate
Cw_gate_on gate_on vssa 8f ; estimated wire load

* recharge while the clock is low, after the gates are off
XNrecharge_slow recharge clock vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, about 1 ns later than the gates
XPrecharge_slow recharge clock vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long, about 1 ns later than the gates
XNrecharge_driver recharge_b recharge vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives every recharge switch
XPrecharge_driver recharge_b recharge vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives every recharge switch
Cw_recharge_b recharge_b vssa 8f ; estimated wire load

* P side, group of 1
XNpgroup0_in pgroup0_enable_b firep0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup0_in pgroup0_enable_b firep0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup0_buffer pgroup0_enable pgroup0_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup0_buffer pgroup0_enable pgroup0_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup0_off1 pgroup0_off pgroup0_enable pgroup0_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup0_off2 pgroup0_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup0_off1 pgroup0_off pgroup0_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup0_off2 pgroup0_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup0_on pgroup0_on pgroup0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup0_on pgroup0_on pgroup0_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xpgroup0_pass vb pgroup0_on pgate0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xpgroup0_ground pgate0 pgroup0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xpgroup0_discharge pnode0 discharge pgroup0_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup0_select pgroup0_sink pgroup0_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup0_recharge pnode0 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* P side, group of 2
XNpgroup1_in pgroup1_enable_b firep1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup1_in pgroup1_enable_b firep1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup1_buffer pgroup1_enable pgroup1_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup1_buffer pgroup1_enable pgroup1_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup1_off1 pgroup1_off pgroup1_enable pgroup1_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup1_off2 pgroup1_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup1_off1 pgroup1_off pgroup1_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup1_off2 pgroup1_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup1_on pgroup1_on pgroup1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup1_on pgroup1_on pgroup1_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xpgroup1_pass vb pgroup1_on pgate1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xpgroup1_ground pgate1 pgroup1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xpgroup1_discharge pnode1 discharge pgroup1_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup1_select pgroup1_sink pgroup1_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup1_recharge pnode1 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 m=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* P side, group of 4
XNpgroup2_in pgroup2_enable_b firep2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup2_in pgroup2_enable_b firep2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup2_buffer pgroup2_enable pgroup2_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup2_buffer pgroup2_enable pgroup2_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup2_off1 pgroup2_off pgroup2_enable pgroup2_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup2_off2 pgroup2_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup2_off1 pgroup2_off pgroup2_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup2_off2 pgroup2_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup2_on pgroup2_on pgroup2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup2_on pgroup2_on pgroup2_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xpgroup2_pass vb pgroup2_on pgate2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xpgroup2_ground pgate2 pgroup2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xpgroup2_discharge pnode2 discharge pgroup2_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=4 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup2_select pgroup2_sink pgroup2_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=4 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup2_recharge pnode2 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 m=4 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* P side, group of 8
XNpgroup3_in pgroup3_enable_b firep3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup3_in pgroup3_enable_b firep3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup3_buffer pgroup3_enable pgroup3_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup3_buffer pgroup3_enable pgroup3_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup3_off1 pgroup3_off pgroup3_enable pgroup3_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup3_off2 pgroup3_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup3_off1 pgroup3_off pgroup3_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup3_off2 pgroup3_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup3_on pgroup3_on pgroup3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup3_on pgroup3_on pgroup3_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xpgroup3_pass vb pgroup3_on pgate3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xpgroup3_ground pgate3 pgroup3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xpgroup3_discharge pnode3 discharge pgroup3_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=8 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup3_select pgroup3_sink pgroup3_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=8 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup3_recharge pnode3 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 m=8 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* P side, group of 16
XNpgroup4_in pgroup4_enable_b firep4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup4_in pgroup4_enable_b firep4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup4_buffer pgroup4_enable pgroup4_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup4_buffer pgroup4_enable pgroup4_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup4_off1 pgroup4_off pgroup4_enable pgroup4_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup4_off2 pgroup4_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup4_off1 pgroup4_off pgroup4_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPpgroup4_off2 pgroup4_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNpgroup4_on pgroup4_on pgroup4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPpgroup4_on pgroup4_on pgroup4_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xpgroup4_pass vb pgroup4_on pgate4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xpgroup4_ground pgate4 pgroup4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xpgroup4_discharge pnode4 discharge pgroup4_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=16 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup4_select pgroup4_sink pgroup4_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=16 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xpgroup4_recharge pnode4 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 m=16 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* P side, half cell
XNphalf_in phalf_enable_b halfp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPphalf_in phalf_enable_b halfp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNphalf_buffer phalf_enable phalf_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPphalf_buffer phalf_enable phalf_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNphalf_off1 phalf_off phalf_enable phalf_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNphalf_off2 phalf_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPphalf_off1 phalf_off phalf_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPphalf_off2 phalf_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNphalf_on phalf_on phalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPphalf_on phalf_on phalf_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xphalf_pass vb phalf_on phalf_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two unit gates
Xphalf_ground phalf_gate phalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two unit gates
Xphalf_middle phalf_middle discharge phalf_middle_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clears the series node
Xphalf_stack phalf_stack discharge phalf_stack_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clears the stack node, which floats high between firings
Xphalf_discharge phalf_node discharge phalf_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a third of the unit switch, for the half node capacitance
Xphalf_select phalf_sink phalf_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a third of the unit switch, for the half node capacitance
* Each cleared node has its own select. A shared sink would tie the three nodes together at
* every discharge pulse while the half cell is idle, and the jump of the stack node couples
* into the top plate of the next packet.
Xphalf_middle_select phalf_middle_sink phalf_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xphalf_stack_select phalf_stack_sink phalf_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xphalf_recharge phalf_node recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* N side, group of 1
XNngroup0_in ngroup0_enable_b firen0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup0_in ngroup0_enable_b firen0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup0_buffer ngroup0_enable ngroup0_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup0_buffer ngroup0_enable ngroup0_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup0_off1 ngroup0_off ngroup0_enable ngroup0_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup0_off2 ngroup0_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup0_off1 ngroup0_off ngroup0_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup0_off2 ngroup0_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup0_on ngroup0_on ngroup0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup0_on ngroup0_on ngroup0_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xngroup0_pass vb ngroup0_on ngate0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xngroup0_ground ngate0 ngroup0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xngroup0_discharge nnode0 discharge ngroup0_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup0_select ngroup0_sink ngroup0_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup0_recharge nnode0 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* N side, group of 2
XNngroup1_in ngroup1_enable_b firen1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup1_in ngroup1_enable_b firen1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup1_buffer ngroup1_enable ngroup1_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup1_buffer ngroup1_enable ngroup1_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup1_off1 ngroup1_off ngroup1_enable ngroup1_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup1_off2 ngroup1_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup1_off1 ngroup1_off ngroup1_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup1_off2 ngroup1_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup1_on ngroup1_on ngroup1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup1_on ngroup1_on ngroup1_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xngroup1_pass vb ngroup1_on ngate1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xngroup1_ground ngate1 ngroup1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xngroup1_discharge nnode1 discharge ngroup1_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup1_select ngroup1_sink ngroup1_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup1_recharge nnode1 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 m=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* N side, group of 4
XNngroup2_in ngroup2_enable_b firen2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup2_in ngroup2_enable_b firen2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup2_buffer ngroup2_enable ngroup2_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup2_buffer ngroup2_enable ngroup2_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup2_off1 ngroup2_off ngroup2_enable ngroup2_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup2_off2 ngroup2_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup2_off1 ngroup2_off ngroup2_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup2_off2 ngroup2_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup2_on ngroup2_on ngroup2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup2_on ngroup2_on ngroup2_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xngroup2_pass vb ngroup2_on ngate2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xngroup2_ground ngate2 ngroup2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xngroup2_discharge nnode2 discharge ngroup2_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=4 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup2_select ngroup2_sink ngroup2_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=4 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup2_recharge nnode2 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 m=4 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* N side, group of 8
XNngroup3_in ngroup3_enable_b firen3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup3_in ngroup3_enable_b firen3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup3_buffer ngroup3_enable ngroup3_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup3_buffer ngroup3_enable ngroup3_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup3_off1 ngroup3_off ngroup3_enable ngroup3_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup3_off2 ngroup3_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup3_off1 ngroup3_off ngroup3_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup3_off2 ngroup3_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup3_on ngroup3_on ngroup3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup3_on ngroup3_on ngroup3_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xngroup3_pass vb ngroup3_on ngate3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xngroup3_ground ngate3 ngroup3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xngroup3_discharge nnode3 discharge ngroup3_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=8 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup3_select ngroup3_sink ngroup3_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=8 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup3_recharge nnode3 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 m=8 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* N side, group of 16
XNngroup4_in ngroup4_enable_b firen4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup4_in ngroup4_enable_b firen4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup4_buffer ngroup4_enable ngroup4_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup4_buffer ngroup4_enable ngroup4_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup4_off1 ngroup4_off ngroup4_enable ngroup4_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup4_off2 ngroup4_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup4_off1 ngroup4_off ngroup4_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPngroup4_off2 ngroup4_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNngroup4_on ngroup4_on ngroup4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPngroup4_on ngroup4_on ngroup4_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xngroup4_pass vb ngroup4_on ngate4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell, so every gate line rises alike
Xngroup4_ground ngate4 ngroup4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one minimum switch a cell
Xngroup4_discharge nnode4 discharge ngroup4_sink vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=16 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup4_select ngroup4_sink ngroup4_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=16 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one unit switch a cell
Xngroup4_recharge nnode4 recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 m=16 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* N side, half cell
XNnhalf_in nhalf_enable_b halfn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPnhalf_in nhalf_enable_b halfn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNnhalf_buffer nhalf_enable nhalf_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPnhalf_buffer nhalf_enable nhalf_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNnhalf_off1 nhalf_off nhalf_enable nhalf_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNnhalf_off2 nhalf_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPnhalf_off1 nhalf_off nhalf_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPnhalf_off2 nhalf_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNnhalf_on nhalf_on nhalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPnhalf_on nhalf_on nhalf_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xnhalf_pass vb nhalf_on nhalf_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two unit gates
Xnhalf_ground nhalf_gate nhalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two unit gates
Xnhalf_middle nhalf_middle discharge nhalf_middle_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clears the series node
Xnhalf_stack nhalf_stack discharge nhalf_stack_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clears the stack node, which floats high between firings
Xnhalf_discharge nhalf_node discharge nhalf_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a third of the unit switch, for the half node capacitance
Xnhalf_select nhalf_sink nhalf_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a third of the unit switch, for the half node capacitance
* Each cleared node has its own select. A shared sink would tie the three nodes together at
* every discharge pulse while the half cell is idle, and the jump of the stack node couples
* into the top plate of the next packet.
Xnhalf_middle_select nhalf_middle_sink nhalf_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnhalf_stack_select nhalf_stack_sink nhalf_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnhalf_recharge nhalf_node recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 0.35 keeps the off-state leakage near 3 pA at ff_hot

* dummy gates
* Each dummy takes the gate charge of its group from vb whenever neither side fires that group,
* so vb sees the same load in every high phase and the packet does not depend on the count.
XNdummy0_off1 dummy0_off pgroup0_enable_b dummy0_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy0_off2 dummy0_stack1 ngroup0_enable_b dummy0_stack2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy0_off3 dummy0_stack2 gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy0_off1 dummy0_off pgroup0_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy0_off2 dummy0_off ngroup0_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy0_off3 dummy0_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy0_on dummy0_on dummy0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPdummy0_on dummy0_on dummy0_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xdummy0_pass vb dummy0_on dummy0_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group pass switch
Xdummy0_ground dummy0_gate dummy0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group ground switch
Xdummy0_cell vssa dummy0_gate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the gate of the group's cells
Cw_dummy0_gate dummy0_gate vssa 1.15f ; estimated wire load, as the group gate line

XNdummy1_off1 dummy1_off pgroup1_enable_b dummy1_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy1_off2 dummy1_stack1 ngroup1_enable_b dummy1_stack2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy1_off3 dummy1_stack2 gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy1_off1 dummy1_off pgroup1_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy1_off2 dummy1_off ngroup1_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy1_off3 dummy1_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy1_on dummy1_on dummy1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPdummy1_on dummy1_on dummy1_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xdummy1_pass vb dummy1_on dummy1_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group pass switch
Xdummy1_ground dummy1_gate dummy1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group ground switch
Xdummy1_cell vssa dummy1_gate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the gate of the group's cells
Cw_dummy1_gate dummy1_gate vssa 1.3f ; estimated wire load, as the group gate line

XNdummy2_off1 dummy2_off pgroup2_enable_b dummy2_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy2_off2 dummy2_stack1 ngroup2_enable_b dummy2_stack2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy2_off3 dummy2_stack2 gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy2_off1 dummy2_off pgroup2_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy2_off2 dummy2_off ngroup2_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy2_off3 dummy2_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy2_on dummy2_on dummy2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPdummy2_on dummy2_on dummy2_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xdummy2_pass vb dummy2_on dummy2_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group pass switch
Xdummy2_ground dummy2_gate dummy2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group ground switch
Xdummy2_cell vssa dummy2_gate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the gate of the group's cells
Cw_dummy2_gate dummy2_gate vssa 1.6f ; estimated wire load, as the group gate line

XNdummy3_off1 dummy3_off pgroup3_enable_b dummy3_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy3_off2 dummy3_stack1 ngroup3_enable_b dummy3_stack2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy3_off3 dummy3_stack2 gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy3_off1 dummy3_off pgroup3_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy3_off2 dummy3_off ngroup3_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy3_off3 dummy3_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy3_on dummy3_on dummy3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPdummy3_on dummy3_on dummy3_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xdummy3_pass vb dummy3_on dummy3_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group pass switch
Xdummy3_ground dummy3_gate dummy3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group ground switch
Xdummy3_cell vssa dummy3_gate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the gate of the group's cells
Cw_dummy3_gate dummy3_gate vssa 2.2f ; estimated wire load, as the group gate line

XNdummy4_off1 dummy4_off pgroup4_enable_b dummy4_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy4_off2 dummy4_stack1 ngroup4_enable_b dummy4_stack2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy4_off3 dummy4_stack2 gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy4_off1 dummy4_off pgroup4_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy4_off2 dummy4_off ngroup4_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummy4_off3 dummy4_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummy4_on dummy4_on dummy4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPdummy4_on dummy4_on dummy4_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xdummy4_pass vb dummy4_on dummy4_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group pass switch
Xdummy4_ground dummy4_gate dummy4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group ground switch
Xdummy4_cell vssa dummy4_gate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the gate of the group's cells
Cw_dummy4_gate dummy4_gate vssa 3.4f ; estimated wire load, as the group gate line

XNdummyhalf_off1 dummyhalf_off phalf_enable_b dummyhalf_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummyhalf_off2 dummyhalf_stack1 nhalf_enable_b dummyhalf_stack2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummyhalf_off3 dummyhalf_stack2 gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummyhalf_off1 dummyhalf_off phalf_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummyhalf_off2 dummyhalf_off nhalf_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XPdummyhalf_off3 dummyhalf_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
XNdummyhalf_on dummyhalf_on dummyhalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum logic
XPdummyhalf_on dummyhalf_on dummyhalf_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic
Xdummyhalf_pass vb dummyhalf_on dummyhalf_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group pass switch
Xdummyhalf_ground dummyhalf_gate dummyhalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the group ground switch
Xdummyhalf_cell vssa dummyhalf_gate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the gates of the two stacked units
Cw_dummyhalf_gate dummyhalf_gate vssa 1.3f ; estimated wire load, as the group gate line

Cw_vb vb vssa 10f ; estimated wire load

.ends ci_drive
