DANSAR ci_dac charge packet of each group, for the model

* The bench adds the kit, the cells and `.param bank`: 0 fires the P groups, 1 the N groups.
.param p_on = {1 - bank}
.param n_on = {bank}

* supplies and bias
* The core is started by nodeset rather than a supply ramp, because the ramp takes
* 50 us to settle. With only pgate and ngate set, ss_cold found the stopped state (vb at
* 15 mV). These running voltages of tt land on the running state at all three corners,
* and at -20 C, 85 C, 1.62 V and 1.98 V of each, where a ramped transient gave the same vb.
Vsupply vdda_src 0 {vdd}
Rsupply vdda_src vdda 10
Xbias vb vdda 0 ci_bias
.nodeset v(xbias.pgate)={vdd-0.93} v(xbias.ngate)=0.58 v(xbias.replica)=0.33 v(vb)=0.33
.nodeset v(xbias.degen)={vdd-0.05} v(xbias.shift)=0.85 v(xbias.mirror_drain)=0.3
.nodeset v(xbias.gs_gate)=0.5 v(xbias.gs_drain)={vdd-0.5}

Xdac topp topn firep0 firep1 firep2 firep3 firep4 halfp firen0 firen1 firen2 firen3 firen4 halfn clk released vb vdda 0 ci_dac

* top plates, reset to vref in every low phase and left floating while the clock is high
XCtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Vref ref_src 0 {vref}
Rref ref_src ref 1k
XNresetp ref reset topp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPresetp ref reset_b topp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNresetn ref reset topn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPresetn ref reset_b topn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vreset reset_src 0 pulse({vdd} 0 845n 1n 1n 352n 625n)
Rreset reset_src reset 1k
Vreset_b reset_b_src 0 pulse(0 {vdd} 845n 1n 1n 352n 625n)
Rreset_b reset_b_src reset_b 1k

* 10 fC into both plates in the first measured cycle, for their capacitance
Icalp 0 topp pulse(0 100n 925n 1n 1n 99n 1)
Icaln 0 topn pulse(0 100n 925n 1n 1n 99n 1)

* one CDAC unit capacitor charged by 1 V, for this corner's unit capacitance
Vunit unit 0 pwl(0 0 875n 0 876n 1)
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* clock and release
Vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 311.5n 625n)
Rclk clk_src clk 50
Vreleased released_src 0 {vdd}
Rreleased released_src released 1k

* groups of 1, 2, 4, 8 and 16 cells, one a cycle from cycle 2, then the half cell
* The half cell's stack and series nodes hold no charge until it has fired once, so it
* fires in cycle 7 and is read in cycle 8.
Vfirep0 firep0_src 0 pwl(0 0 1503n 0 1504n {vdd*p_on} 1812.5n {vdd*p_on} 1813.5n 0)
Vfirep1 firep1_src 0 pwl(0 0 2128n 0 2129n {vdd*p_on} 2437.5n {vdd*p_on} 2438.5n 0)
Vfirep2 firep2_src 0 pwl(0 0 2753n 0 2754n {vdd*p_on} 3062.5n {vdd*p_on} 3063.5n 0)
Vfirep3 firep3_src 0 pwl(0 0 3378n 0 3379n {vdd*p_on} 3687.5n {vdd*p_on} 3688.5n 0)
Vfirep4 firep4_src 0 pwl(0 0 4003n 0 4004n {vdd*p_on} 4312.5n {vdd*p_on} 4313.5n 0)
Vhalfp halfp_src 0 pwl(0 0 4628n 0 4629n {vdd*p_on} 4937.5n {vdd*p_on} 4938.5n 0 5253n 0 5254n {vdd*p_on} 5562.5n {vdd*p_on} 5563.5n 0)
Vfiren0 firen0_src 0 pwl(0 0 1503n 0 1504n {vdd*n_on} 1812.5n {vdd*n_on} 1813.5n 0)
Vfiren1 firen1_src 0 pwl(0 0 2128n 0 2129n {vdd*n_on} 2437.5n {vdd*n_on} 2438.5n 0)
Vfiren2 firen2_src 0 pwl(0 0 2753n 0 2754n {vdd*n_on} 3062.5n {vdd*n_on} 3063.5n 0)
Vfiren3 firen3_src 0 pwl(0 0 3378n 0 3379n {vdd*n_on} 3687.5n {vdd*n_on} 3688.5n 0)
Vfiren4 firen4_src 0 pwl(0 0 4003n 0 4004n {vdd*n_on} 4312.5n {vdd*n_on} 4313.5n 0)
Vhalfn halfn_src 0 pwl(0 0 4628n 0 4629n {vdd*n_on} 4937.5n {vdd*n_on} 4938.5n 0 5253n 0 5254n {vdd*n_on} 5562.5n {vdd*n_on} 5563.5n 0)
Rfirep0 firep0_src firep0 1k
Rfirep1 firep1_src firep1 1k
Rfirep2 firep2_src firep2 1k
Rfirep3 firep3_src firep3 1k
Rfirep4 firep4_src firep4 1k
Rhalfp halfp_src halfp 1k
Rfiren0 firen0_src firen0 1k
Rfiren1 firen1_src firen1 1k
Rfiren2 firen2_src firen2 1k
Rfiren3 firen3_src firen3 1k
Rfiren4 firen4_src firen4 1k
Rhalfn halfn_src halfn 1k

* Trapezoidal at reltol 1e-4 with xmu 0.45, the settings of the ci_packet bench's fast form
.option num_threads=1 reltol=1e-4 xmu=0.45
.save v(topp) v(topn) v(vb) i(vunit)
.csparam bank = {bank}

.control
tran 1n 5580n
let diff = v(topp) - v(topn)

* plate capacitance from the calibration charge
meas tran cal_p0 find v(topp) at=915n
meas tran cal_p1 find v(topp) at=1125n
meas tran cal_n0 find v(topn) at=915n
meas tran cal_n1 find v(topn) at=1125n
let ctop_p = 10f / (cal_p1 - cal_p0)
let ctop_n = 10f / (cal_n1 - cal_n0)
let ctop = ctop_p
if bank > 0.5
  let ctop = ctop_n
end

meas tran qunit integ i(vunit) from=865n to=975n
let unit_ff = abs(qunit) * 1e15
meas tran vb_rest find v(vb) at=1475n
echo "vb_v = $&vb_rest"
echo "unit_ff = $&unit_ff"

* Charge drawn from the fired plate, in fC. A P packet lowers the difference and an N
* packet raises it.
let sign = 1 - 2 * bank
meas tran before_2 find diff at=1495n
meas tran after_2 find diff at=1816n
meas tran before_3 find diff at=2120n
meas tran after_3 find diff at=2441n
meas tran before_4 find diff at=2745n
meas tran after_4 find diff at=3066n
meas tran before_5 find diff at=3370n
meas tran after_5 find diff at=3691n
meas tran before_6 find diff at=3995n
meas tran after_6 find diff at=4316n
meas tran before_8 find diff at=5245n
meas tran after_8 find diff at=5566n
let group0_fc = sign * (before_2 - after_2) * ctop * 1e15
let group1_fc = sign * (before_3 - after_3) * ctop * 1e15
let group2_fc = sign * (before_4 - after_4) * ctop * 1e15
let group3_fc = sign * (before_5 - after_5) * ctop * 1e15
let group4_fc = sign * (before_6 - after_6) * ctop * 1e15
let half_fc = sign * (before_8 - after_8) * ctop * 1e15
echo "group0_fc = $&group0_fc"
echo "group1_fc = $&group1_fc"
echo "group2_fc = $&group2_fc"
echo "group3_fc = $&group3_fc"
echo "group4_fc = $&group4_fc"
echo "half_fc = $&half_fc"
.endc
.end
