DANSAR ci_dac charge packet per count
.include spice/ci_dac.spice

* supply and bias; the supply is up from the start and the operating point finds the
* running bias through its static start-up, so the measured cycles begin after 1.75 us
Vsupply vdda_src 0 {vdd}
Rsupply vdda_src vdda 10
Xbias vb vdda 0 ci_bias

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
Vreset reset_src 0 pulse({vdd} 0 2970n 1n 1n 352n 625n)
Rreset reset_src reset 1k
Vreset_b reset_b_src 0 pulse(0 {vdd} 2970n 1n 1n 352n 625n)
Rreset_b reset_b_src reset_b 1k

* known charge into both plates in the first measured cycle, to read their capacitance
Icalp 0 topp pulse(0 100n 3050n 1n 1n 99n 1)
Icaln 0 topn pulse(0 100n 3050n 1n 1n 99n 1)

* one CDAC unit capacitor, charged by 1 V, for the LSB charge at this corner
Vunit unit 0 pwl(0 0 3000n 0 3001n 1)
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* clock, release and group enables
Vclk clk_src 0 pulse(0 {vdd} 1750n 1n 1n 311.5n 625n)
Rclk clk_src clk 50
Vreleased released_src 0 {vdd}
Rreleased released_src released 1k
* cycles after the calibration cycle: P 1, 15, 16, 31, half, then the same on N
Vfirep0 firep0_src 0 pwl(0 0 3628n 0 3629n {vdd} 3937.5n {vdd} 3938.5n 0 4253n 0 4254n {vdd} 4562.5n {vdd} 4563.5n 0 5503n 0 5504n {vdd} 5812.5n {vdd} 5813.5n 0)
Rfirep0 firep0_src firep0 1k
Vfirep1 firep1_src 0 pwl(0 0 4253n 0 4254n {vdd} 4562.5n {vdd} 4563.5n 0 5503n 0 5504n {vdd} 5812.5n {vdd} 5813.5n 0)
Rfirep1 firep1_src firep1 1k
Vfirep2 firep2_src 0 pwl(0 0 4253n 0 4254n {vdd} 4562.5n {vdd} 4563.5n 0 5503n 0 5504n {vdd} 5812.5n {vdd} 5813.5n 0)
Rfirep2 firep2_src firep2 1k
Vfirep3 firep3_src 0 pwl(0 0 4253n 0 4254n {vdd} 4562.5n {vdd} 4563.5n 0 5503n 0 5504n {vdd} 5812.5n {vdd} 5813.5n 0)
Rfirep3 firep3_src firep3 1k
Vfirep4 firep4_src 0 pwl(0 0 4878n 0 4879n {vdd} 5187.5n {vdd} 5188.5n 0 5503n 0 5504n {vdd} 5812.5n {vdd} 5813.5n 0)
Rfirep4 firep4_src firep4 1k
Vhalfp halfp_src 0 pwl(0 0 6128n 0 6129n {vdd} 6437.5n {vdd} 6438.5n 0)
Rhalfp halfp_src halfp 1k
Vfiren0 firen0_src 0 pwl(0 0 6753n 0 6754n {vdd} 7062.5n {vdd} 7063.5n 0 7378n 0 7379n {vdd} 7687.5n {vdd} 7688.5n 0 8628n 0 8629n {vdd} 8937.5n {vdd} 8938.5n 0)
Rfiren0 firen0_src firen0 1k
Vfiren1 firen1_src 0 pwl(0 0 7378n 0 7379n {vdd} 7687.5n {vdd} 7688.5n 0 8628n 0 8629n {vdd} 8937.5n {vdd} 8938.5n 0)
Rfiren1 firen1_src firen1 1k
Vfiren2 firen2_src 0 pwl(0 0 7378n 0 7379n {vdd} 7687.5n {vdd} 7688.5n 0 8628n 0 8629n {vdd} 8937.5n {vdd} 8938.5n 0)
Rfiren2 firen2_src firen2 1k
Vfiren3 firen3_src 0 pwl(0 0 7378n 0 7379n {vdd} 7687.5n {vdd} 7688.5n 0 8628n 0 8629n {vdd} 8937.5n {vdd} 8938.5n 0)
Rfiren3 firen3_src firen3 1k
Vfiren4 firen4_src 0 pwl(0 0 8003n 0 8004n {vdd} 8312.5n {vdd} 8313.5n 0 8628n 0 8629n {vdd} 8937.5n {vdd} 8938.5n 0)
Rfiren4 firen4_src firen4 1k
Vhalfn halfn_src 0 pwl(0 0 9253n 0 9254n {vdd} 9562.5n {vdd} 9563.5n 0)
Rhalfn halfn_src halfn 1k

* Trapezoidal at reltol 1e-4 with a little damping (xmu 0.45) reads the same packets as gear at
* 1e-5 (0.3812 and 0.3807 LSB against 0.3810 and 0.3804 at tt, step error 0.723 against 0.738
* count) in 56 % of its time; without the damping the floating cell nodes ring and the P and N
* packets differ by twice as much, and at reltol 1e-3 the packets are lost with or without it.
.option num_threads=1 reltol=1e-4 xmu=0.45
.save v(topp) v(topn) v(vb) i(vunit)
.csparam lsb_volts = {2*vref/1024}

.control
tran 1n 10500n
let diff = v(topp) - v(topn)

* plate capacitance from the 10 fC calibration charge
meas tran cal_p0 find v(topp) at=3040n
meas tran cal_p1 find v(topp) at=3250n
meas tran cal_n0 find v(topn) at=3040n
meas tran cal_n1 find v(topn) at=3250n
let ctop_p = 10f / (cal_p1 - cal_p0)
let ctop_n = 10f / (cal_n1 - cal_n0)

meas tran before_p1 find diff at=3620n
meas tran after_p1 find diff at=3941n
meas tran before_p15 find diff at=4245n
meas tran after_p15 find diff at=4566n
meas tran before_p16 find diff at=4870n
meas tran after_p16 find diff at=5191n
meas tran before_p31 find diff at=5495n
meas tran after_p31 find diff at=5816n
meas tran before_phalf find diff at=6120n
meas tran after_phalf find diff at=6441n
meas tran before_n1 find diff at=6745n
meas tran after_n1 find diff at=7066n
meas tran before_n15 find diff at=7370n
meas tran after_n15 find diff at=7691n
meas tran before_n16 find diff at=7995n
meas tran after_n16 find diff at=8316n
meas tran before_n31 find diff at=8620n
meas tran after_n31 find diff at=8941n
meas tran before_nhalf find diff at=9245n
meas tran after_nhalf find diff at=9566n

* vb over the high phase of the 31-count firing on P
meas tran vb_rest find v(vb) at=5495n
meas tran vb_low min v(vb) from=5500.5n to=5813n
meas tran vb_high max v(vb) from=5500.5n to=5813n

* this corner's LSB charge, 32 CDAC units times the LSB voltage
meas tran qunit integ i(vunit) from=2990n to=3100n
let lsb_charge = 32 * abs(qunit) * lsb_volts
let lsb_fc = lsb_charge * 1e15

* packets in this corner's own LSB
let p1 = (before_p1 - after_p1) * ctop_p / lsb_charge
let p15 = (before_p15 - after_p15) * ctop_p / lsb_charge
let p16 = (before_p16 - after_p16) * ctop_p / lsb_charge
let p31 = (before_p31 - after_p31) * ctop_p / lsb_charge
let phalf = (before_phalf - after_phalf) * ctop_p / lsb_charge
let n1 = (after_n1 - before_n1) * ctop_n / lsb_charge
let n15 = (after_n15 - before_n15) * ctop_n / lsb_charge
let n16 = (after_n16 - before_n16) * ctop_n / lsb_charge
let n31 = (after_n31 - before_n31) * ctop_n / lsb_charge
let nhalf = (after_nhalf - before_nhalf) * ctop_n / lsb_charge

let packet_p_real_lsb = p15 / 15
let packet_n_real_lsb = n15 / 15
let packet_pn_gap_lsb = abs(p15 - n15)
let packet_half_lsb = (phalf + nhalf) / 2
let half_ratio = packet_half_lsb / ((packet_p_real_lsb + packet_n_real_lsb) / 2)

* 15 to 16 counts, in counts of the 31-count firing
let step_p_count = (p16 - p15) * 31 / p31
let step_n_count = (n16 - n15) * 31 / n31
let step_error_count = abs(step_p_count - 1)
if abs(step_n_count - 1) > step_error_count
  let step_error_count = abs(step_n_count - 1)
end

let droop = abs(vb_low - vb_rest)
let overshoot = abs(vb_high - vb_rest)
if overshoot > droop
  let droop = overshoot
end
let vb_droop_mv = droop * 1000
let ctop_p_ff = ctop_p * 1e15
let ctop_n_ff = ctop_n * 1e15

echo "lsb_fc = $&lsb_fc"
echo "packet_p_real_lsb = $&packet_p_real_lsb"
echo "packet_n_real_lsb = $&packet_n_real_lsb"
echo "packet_p1_lsb = $&p1"
echo "packet_p15_lsb = $&p15"
echo "packet_p16_lsb = $&p16"
echo "packet_p31_lsb = $&p31"
echo "packet_n1_lsb = $&n1"
echo "packet_n15_lsb = $&n15"
echo "packet_n16_lsb = $&n16"
echo "packet_n31_lsb = $&n31"
echo "step_p_count = $&step_p_count"
echo "step_n_count = $&step_n_count"
echo "step_error_count = $&step_error_count"
echo "packet_half_lsb = $&packet_half_lsb"
echo "half_ratio = $&half_ratio"
echo "packet_pn_gap_lsb = $&packet_pn_gap_lsb"
echo "vb_droop_mv = $&vb_droop_mv"
echo "ctop_p_ff = $&ctop_p_ff"
echo "ctop_n_ff = $&ctop_n_ff"
.endc
.end
