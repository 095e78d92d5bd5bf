* Charge-injection trim DAC: five binary groups and a half cell on each MSB-side top plate

.subckt ci_dac topp topn firep0 firep1 firep2 firep3 firep4 halfp firen0 firen1 firen2 firen3 firen4 halfn clk released vb vdda vssa

* clock and release inputs
XNclock_in clock_b clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; fast, it closes the window
XPclock_in clock_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNclock_buffer clock clock_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPclock_buffer clock clock_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNreleased_in released_b released vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPreleased_in released_b released vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw_clock_b clock_b vssa 4f ; estimated wire load

* window opening delay
XRdelay clock delay vssa sky130_fd_pr__res_high_po w=0.35 l=100
XCdelay delay vssa sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9
XNdelay_sense delay_b delay vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, limits the crowbar current on the slow edge
XPdelay_sense delay_b delay vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNopen1 open delay_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNopen2 open released_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPopen1 open_stack delay_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPopen2 open released_b open_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* discharge pulse
XNopen_in open_b open vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPopen_in open_b open vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNlate_slow late_delay open_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPlate_slow late_delay open_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XClate late_delay vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XNlate_inv late_b late_delay vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPlate_inv late_b late_delay vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdischarge_gate1 discharge_b open discharge_gate_stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdischarge_gate2 discharge_gate_stack late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdischarge_gate1 discharge_b open vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdischarge_gate2 discharge_b late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdischarge_driver discharge discharge_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow fall, so the switch channel empties to ground
XPdischarge_driver discharge discharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Cw_discharge discharge vssa 6f ; estimated wire load

* gates follow the enables while the clock is high
XNgate_on1 gate_on clock_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNgate_on2 gate_on released_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPgate_on1 gate_on_stack clock_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPgate_on2 gate_on released_b gate_on_stack vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Cw_gate_on gate_on vssa 6f ; estimated wire load

* recharge while the clock is low
XNrecharge_slow recharge clock vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPrecharge_slow recharge clock vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrecharge_driver recharge_b recharge vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPrecharge_driver recharge_b recharge vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cw_recharge_b recharge_b vssa 6f ; estimated wire load

* P side, group of 1
XNpgroup0_in pgroup0_enable_b firep0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup0_in pgroup0_enable_b firep0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup0_buffer pgroup0_enable pgroup0_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup0_buffer pgroup0_enable pgroup0_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup0_off1 pgroup0_off pgroup0_enable pgroup0_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup0_off2 pgroup0_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup0_off1 pgroup0_off pgroup0_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup0_off2 pgroup0_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup0_on pgroup0_on pgroup0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup0_on pgroup0_on pgroup0_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpgroup0_pass vb pgroup0_on pgroup0_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpgroup0_ground pgroup0_gate pgroup0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpgroup0_cell topp pgroup0_gate pgroup0_x vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCpgroup0 pgroup0_x vssa sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xpgroup0_discharge pgroup0_x discharge pgroup0_sink vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpgroup0_select pgroup0_sink pgroup0_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpgroup0_recharge pgroup0_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw_pgroup0_gate pgroup0_gate vssa 0.6f ; estimated wire load
Cw_pgroup0_x pgroup0_x vssa 0.1f ; estimated wire load

* P side, group of 2
XNpgroup1_in pgroup1_enable_b firep1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup1_in pgroup1_enable_b firep1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup1_buffer pgroup1_enable pgroup1_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup1_buffer pgroup1_enable pgroup1_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup1_off1 pgroup1_off pgroup1_enable pgroup1_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup1_off2 pgroup1_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup1_off1 pgroup1_off pgroup1_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup1_off2 pgroup1_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup1_on pgroup1_on pgroup1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup1_on pgroup1_on pgroup1_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpgroup1_pass vb pgroup1_on pgroup1_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpgroup1_ground pgroup1_gate pgroup1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpgroup1_cell topp pgroup1_gate pgroup1_x vssa sky130_fd_pr__nfet_01v8 w=3.862 l=1 nf=1 ad=1.12 as=1.12 pd=8.304 ps=8.304
XCpgroup1 pgroup1_x vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=1
Xpgroup1_discharge pgroup1_x discharge pgroup1_sink vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpgroup1_select pgroup1_sink pgroup1_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpgroup1_recharge pgroup1_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cw_pgroup1_gate pgroup1_gate vssa 0.7f ; estimated wire load
Cw_pgroup1_x pgroup1_x vssa 0.2f ; estimated wire load

* P side, group of 4
XNpgroup2_in pgroup2_enable_b firep2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup2_in pgroup2_enable_b firep2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup2_buffer pgroup2_enable pgroup2_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup2_buffer pgroup2_enable pgroup2_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup2_off1 pgroup2_off pgroup2_enable pgroup2_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup2_off2 pgroup2_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup2_off1 pgroup2_off pgroup2_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup2_off2 pgroup2_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup2_on pgroup2_on pgroup2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup2_on pgroup2_on pgroup2_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpgroup2_pass vb pgroup2_on pgroup2_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpgroup2_ground pgroup2_gate pgroup2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpgroup2_cell topp pgroup2_gate pgroup2_x vssa sky130_fd_pr__nfet_01v8 w=7.326 l=1 nf=1 ad=2.125 as=2.125 pd=15.232 ps=15.232
XCpgroup2 pgroup2_x vssa sky130_fd_pr__cap_mim_m3_1 w=4.45 l=1
Xpgroup2_discharge pgroup2_x discharge pgroup2_sink vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xpgroup2_select pgroup2_sink pgroup2_enable vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xpgroup2_recharge pgroup2_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Cw_pgroup2_gate pgroup2_gate vssa 0.9f ; estimated wire load
Cw_pgroup2_x pgroup2_x vssa 0.4f ; estimated wire load

* P side, group of 8
XNpgroup3_in pgroup3_enable_b firep3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup3_in pgroup3_enable_b firep3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup3_buffer pgroup3_enable pgroup3_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup3_buffer pgroup3_enable pgroup3_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup3_off1 pgroup3_off pgroup3_enable pgroup3_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup3_off2 pgroup3_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup3_off1 pgroup3_off pgroup3_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup3_off2 pgroup3_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup3_on pgroup3_on pgroup3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup3_on pgroup3_on pgroup3_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpgroup3_pass vb pgroup3_on pgroup3_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpgroup3_ground pgroup3_gate pgroup3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpgroup3_cell topp pgroup3_gate pgroup3_x vssa sky130_fd_pr__nfet_01v8 w=14.438 l=1 nf=1 ad=4.187 as=4.187 pd=29.456 ps=29.456
XCpgroup3 pgroup3_x vssa sky130_fd_pr__cap_mim_m3_1 w=9.05 l=1
Xpgroup3_discharge pgroup3_x discharge pgroup3_sink vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xpgroup3_select pgroup3_sink pgroup3_enable vssa vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xpgroup3_recharge pgroup3_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Cw_pgroup3_gate pgroup3_gate vssa 1.3f ; estimated wire load
Cw_pgroup3_x pgroup3_x vssa 0.8f ; estimated wire load

* P side, group of 16
XNpgroup4_in pgroup4_enable_b firep4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup4_in pgroup4_enable_b firep4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup4_buffer pgroup4_enable pgroup4_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup4_buffer pgroup4_enable pgroup4_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup4_off1 pgroup4_off pgroup4_enable pgroup4_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup4_off2 pgroup4_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup4_off1 pgroup4_off pgroup4_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpgroup4_off2 pgroup4_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNpgroup4_on pgroup4_on pgroup4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpgroup4_on pgroup4_on pgroup4_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpgroup4_pass vb pgroup4_on pgroup4_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpgroup4_ground pgroup4_gate pgroup4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpgroup4_cell topp pgroup4_gate pgroup4_x vssa sky130_fd_pr__nfet_01v8 w=28.661 l=1 nf=1 ad=8.312 as=8.312 pd=57.902 ps=57.902
XCpgroup4 pgroup4_x vssa sky130_fd_pr__cap_mim_m3_1 w=18.25 l=1
Xpgroup4_discharge pgroup4_x discharge pgroup4_sink vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
Xpgroup4_select pgroup4_sink pgroup4_enable vssa vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
Xpgroup4_recharge pgroup4_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=13.44 l=0.5 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
Cw_pgroup4_gate pgroup4_gate vssa 2.1f ; estimated wire load
Cw_pgroup4_x pgroup4_x vssa 1.6f ; estimated wire load

* P side, half cell
XNphalf_in phalf_enable_b halfp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPphalf_in phalf_enable_b halfp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNphalf_buffer phalf_enable phalf_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPphalf_buffer phalf_enable phalf_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNphalf_off1 phalf_off phalf_enable phalf_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNphalf_off2 phalf_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPphalf_off1 phalf_off phalf_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPphalf_off2 phalf_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNphalf_on phalf_on phalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPphalf_on phalf_on phalf_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xphalf_pass vb phalf_on phalf_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xphalf_ground phalf_gate phalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xphalf_cell topp phalf_gate phalf_x vssa sky130_fd_pr__nfet_01v8 w=0.978 l=1 nf=1 ad=0.284 as=0.284 pd=2.536 ps=2.536 ; half the unit current
XCphalf_top phalf_x phalf_middle sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; two unit capacitors in series
XCphalf_bottom phalf_middle vssa sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xphalf_middle phalf_middle discharge phalf_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xphalf_discharge phalf_x discharge phalf_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xphalf_select phalf_sink phalf_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xphalf_recharge phalf_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_phalf_gate phalf_gate vssa 0.55f ; estimated wire load
Cw_phalf_x phalf_x vssa 0.1f ; estimated wire load

* N side, group of 1
XNngroup0_in ngroup0_enable_b firen0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup0_in ngroup0_enable_b firen0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup0_buffer ngroup0_enable ngroup0_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup0_buffer ngroup0_enable ngroup0_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup0_off1 ngroup0_off ngroup0_enable ngroup0_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup0_off2 ngroup0_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup0_off1 ngroup0_off ngroup0_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup0_off2 ngroup0_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup0_on ngroup0_on ngroup0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup0_on ngroup0_on ngroup0_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xngroup0_pass vb ngroup0_on ngroup0_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xngroup0_ground ngroup0_gate ngroup0_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xngroup0_cell topn ngroup0_gate ngroup0_x vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCngroup0 ngroup0_x vssa sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xngroup0_discharge ngroup0_x discharge ngroup0_sink vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xngroup0_select ngroup0_sink ngroup0_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xngroup0_recharge ngroup0_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw_ngroup0_gate ngroup0_gate vssa 0.6f ; estimated wire load
Cw_ngroup0_x ngroup0_x vssa 0.1f ; estimated wire load

* N side, group of 2
XNngroup1_in ngroup1_enable_b firen1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup1_in ngroup1_enable_b firen1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup1_buffer ngroup1_enable ngroup1_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup1_buffer ngroup1_enable ngroup1_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup1_off1 ngroup1_off ngroup1_enable ngroup1_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup1_off2 ngroup1_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup1_off1 ngroup1_off ngroup1_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup1_off2 ngroup1_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup1_on ngroup1_on ngroup1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup1_on ngroup1_on ngroup1_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xngroup1_pass vb ngroup1_on ngroup1_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xngroup1_ground ngroup1_gate ngroup1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xngroup1_cell topn ngroup1_gate ngroup1_x vssa sky130_fd_pr__nfet_01v8 w=3.862 l=1 nf=1 ad=1.12 as=1.12 pd=8.304 ps=8.304
XCngroup1 ngroup1_x vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=1
Xngroup1_discharge ngroup1_x discharge ngroup1_sink vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xngroup1_select ngroup1_sink ngroup1_enable vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xngroup1_recharge ngroup1_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cw_ngroup1_gate ngroup1_gate vssa 0.7f ; estimated wire load
Cw_ngroup1_x ngroup1_x vssa 0.2f ; estimated wire load

* N side, group of 4
XNngroup2_in ngroup2_enable_b firen2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup2_in ngroup2_enable_b firen2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup2_buffer ngroup2_enable ngroup2_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup2_buffer ngroup2_enable ngroup2_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup2_off1 ngroup2_off ngroup2_enable ngroup2_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup2_off2 ngroup2_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup2_off1 ngroup2_off ngroup2_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup2_off2 ngroup2_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup2_on ngroup2_on ngroup2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup2_on ngroup2_on ngroup2_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xngroup2_pass vb ngroup2_on ngroup2_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xngroup2_ground ngroup2_gate ngroup2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xngroup2_cell topn ngroup2_gate ngroup2_x vssa sky130_fd_pr__nfet_01v8 w=7.326 l=1 nf=1 ad=2.125 as=2.125 pd=15.232 ps=15.232
XCngroup2 ngroup2_x vssa sky130_fd_pr__cap_mim_m3_1 w=4.45 l=1
Xngroup2_discharge ngroup2_x discharge ngroup2_sink vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xngroup2_select ngroup2_sink ngroup2_enable vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xngroup2_recharge ngroup2_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Cw_ngroup2_gate ngroup2_gate vssa 0.9f ; estimated wire load
Cw_ngroup2_x ngroup2_x vssa 0.4f ; estimated wire load

* N side, group of 8
XNngroup3_in ngroup3_enable_b firen3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup3_in ngroup3_enable_b firen3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup3_buffer ngroup3_enable ngroup3_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup3_buffer ngroup3_enable ngroup3_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup3_off1 ngroup3_off ngroup3_enable ngroup3_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup3_off2 ngroup3_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup3_off1 ngroup3_off ngroup3_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup3_off2 ngroup3_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup3_on ngroup3_on ngroup3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup3_on ngroup3_on ngroup3_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xngroup3_pass vb ngroup3_on ngroup3_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xngroup3_ground ngroup3_gate ngroup3_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xngroup3_cell topn ngroup3_gate ngroup3_x vssa sky130_fd_pr__nfet_01v8 w=14.438 l=1 nf=1 ad=4.187 as=4.187 pd=29.456 ps=29.456
XCngroup3 ngroup3_x vssa sky130_fd_pr__cap_mim_m3_1 w=9.05 l=1
Xngroup3_discharge ngroup3_x discharge ngroup3_sink vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xngroup3_select ngroup3_sink ngroup3_enable vssa vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xngroup3_recharge ngroup3_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
Cw_ngroup3_gate ngroup3_gate vssa 1.3f ; estimated wire load
Cw_ngroup3_x ngroup3_x vssa 0.8f ; estimated wire load

* N side, group of 16
XNngroup4_in ngroup4_enable_b firen4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup4_in ngroup4_enable_b firen4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup4_buffer ngroup4_enable ngroup4_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup4_buffer ngroup4_enable ngroup4_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup4_off1 ngroup4_off ngroup4_enable ngroup4_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup4_off2 ngroup4_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup4_off1 ngroup4_off ngroup4_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPngroup4_off2 ngroup4_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNngroup4_on ngroup4_on ngroup4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPngroup4_on ngroup4_on ngroup4_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xngroup4_pass vb ngroup4_on ngroup4_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xngroup4_ground ngroup4_gate ngroup4_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xngroup4_cell topn ngroup4_gate ngroup4_x vssa sky130_fd_pr__nfet_01v8 w=28.661 l=1 nf=1 ad=8.312 as=8.312 pd=57.902 ps=57.902
XCngroup4 ngroup4_x vssa sky130_fd_pr__cap_mim_m3_1 w=18.25 l=1
Xngroup4_discharge ngroup4_x discharge ngroup4_sink vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
Xngroup4_select ngroup4_sink ngroup4_enable vssa vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
Xngroup4_recharge ngroup4_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=13.44 l=0.5 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
Cw_ngroup4_gate ngroup4_gate vssa 2.1f ; estimated wire load
Cw_ngroup4_x ngroup4_x vssa 1.6f ; estimated wire load

* N side, half cell
XNnhalf_in nhalf_enable_b halfn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPnhalf_in nhalf_enable_b halfn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNnhalf_buffer nhalf_enable nhalf_enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPnhalf_buffer nhalf_enable nhalf_enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNnhalf_off1 nhalf_off nhalf_enable nhalf_off_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNnhalf_off2 nhalf_off_stack gate_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPnhalf_off1 nhalf_off nhalf_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPnhalf_off2 nhalf_off gate_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNnhalf_on nhalf_on nhalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPnhalf_on nhalf_on nhalf_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnhalf_pass vb nhalf_on nhalf_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnhalf_ground nhalf_gate nhalf_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnhalf_cell topn nhalf_gate nhalf_x vssa sky130_fd_pr__nfet_01v8 w=0.978 l=1 nf=1 ad=0.284 as=0.284 pd=2.536 ps=2.536 ; half the unit current
XCnhalf_top nhalf_x nhalf_middle sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; two unit capacitors in series
XCnhalf_bottom nhalf_middle vssa sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xnhalf_middle nhalf_middle discharge nhalf_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnhalf_discharge nhalf_x discharge nhalf_sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnhalf_select nhalf_sink nhalf_enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnhalf_recharge nhalf_x recharge_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_nhalf_gate nhalf_gate vssa 0.55f ; estimated wire load
Cw_nhalf_x nhalf_x vssa 0.1f ; estimated wire load

* shared lines
Cw_topp topp vssa 8f ; estimated wire load
Cw_topn topn vssa 8f ; estimated wire load
Cw_vb vb vssa 10f ; estimated wire load

.ends ci_dac
