DANSAR ci_dac charge packet per count

* supply and bias
Vsupply vdda_src 0 pwl(0 0 2u {vdd})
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
Vreset reset_src 0 pulse({vdd} 0 29970n 1n 1n 352n 625n)
Rreset reset_src reset 1k
Vreset_b reset_b_src 0 pulse(0 {vdd} 29970n 1n 1n 352n 625n)
Rreset_b reset_b_src reset_b 1k

* known charge into both plates in the first measured cycle, to read their capacitance
Icalp 0 topp pulse(0 100n 30050n 1n 1n 99n 1)
Icaln 0 topn pulse(0 100n 30050n 1n 1n 99n 1)

* clock, release and group enables
Vclk clk_src 0 pulse(0 {vdd} 28750n 1n 1n 311.5n 625n)
Rclk clk_src clk 50
Vreleased released_src 0 {vdd}
Rreleased released_src released 1k
* cycles after the calibration cycle: P 1, 15, 16, 31, half, then the same on N
Vfirep0 firep0_src 0 pwl(0 0 30628n 0 30629n {vdd} 30937.5n {vdd} 30938.5n 0 31253n 0 31254n {vdd} 31562.5n {vdd} 31563.5n 0 32503n 0 32504n {vdd} 32812.5n {vdd} 32813.5n 0)
Rfirep0 firep0_src firep0 1k
Vfirep1 firep1_src 0 pwl(0 0 31253n 0 31254n {vdd} 31562.5n {vdd} 31563.5n 0 32503n 0 32504n {vdd} 32812.5n {vdd} 32813.5n 0)
Rfirep1 firep1_src firep1 1k
Vfirep2 firep2_src 0 pwl(0 0 31253n 0 31254n {vdd} 31562.5n {vdd} 31563.5n 0 32503n 0 32504n {vdd} 32812.5n {vdd} 32813.5n 0)
Rfirep2 firep2_src firep2 1k
Vfirep3 firep3_src 0 pwl(0 0 31253n 0 31254n {vdd} 31562.5n {vdd} 31563.5n 0 32503n 0 32504n {vdd} 32812.5n {vdd} 32813.5n 0)
Rfirep3 firep3_src firep3 1k
Vfirep4 firep4_src 0 pwl(0 0 31878n 0 31879n {vdd} 32187.5n {vdd} 32188.5n 0 32503n 0 32504n {vdd} 32812.5n {vdd} 32813.5n 0)
Rfirep4 firep4_src firep4 1k
Vhalfp halfp_src 0 pwl(0 0 33128n 0 33129n {vdd} 33437.5n {vdd} 33438.5n 0)
Rhalfp halfp_src halfp 1k
Vfiren0 firen0_src 0 pwl(0 0 33753n 0 33754n {vdd} 34062.5n {vdd} 34063.5n 0 34378n 0 34379n {vdd} 34687.5n {vdd} 34688.5n 0 35628n 0 35629n {vdd} 35937.5n {vdd} 35938.5n 0)
Rfiren0 firen0_src firen0 1k
Vfiren1 firen1_src 0 pwl(0 0 34378n 0 34379n {vdd} 34687.5n {vdd} 34688.5n 0 35628n 0 35629n {vdd} 35937.5n {vdd} 35938.5n 0)
Rfiren1 firen1_src firen1 1k
Vfiren2 firen2_src 0 pwl(0 0 34378n 0 34379n {vdd} 34687.5n {vdd} 34688.5n 0 35628n 0 35629n {vdd} 35937.5n {vdd} 35938.5n 0)
Rfiren2 firen2_src firen2 1k
Vfiren3 firen3_src 0 pwl(0 0 34378n 0 34379n {vdd} 34687.5n {vdd} 34688.5n 0 35628n 0 35629n {vdd} 35937.5n {vdd} 35938.5n 0)
Rfiren3 firen3_src firen3 1k
Vfiren4 firen4_src 0 pwl(0 0 35003n 0 35004n {vdd} 35312.5n {vdd} 35313.5n 0 35628n 0 35629n {vdd} 35937.5n {vdd} 35938.5n 0)
Rfiren4 firen4_src firen4 1k
Vhalfn halfn_src 0 pwl(0 0 36253n 0 36254n {vdd} 36562.5n {vdd} 36563.5n 0)
Rhalfn halfn_src halfn 1k

.option num_threads=1 method=gear reltol=1e-5
.save v(topp) v(topn) v(vb)

.control
tran 1n 37500n
let diff = v(topp) - v(topn)

* plate capacitance from the 10 fC calibration charge
meas tran cal_p0 find v(topp) at=30040n
meas tran cal_p1 find v(topp) at=30250n
meas tran cal_n0 find v(topn) at=30040n
meas tran cal_n1 find v(topn) at=30250n
let ctop_p = 10f / (cal_p1 - cal_p0)
let ctop_n = 10f / (cal_n1 - cal_n0)

meas tran before_p1 find diff at=30620n
meas tran after_p1 find diff at=30941n
meas tran before_p15 find diff at=31245n
meas tran after_p15 find diff at=31566n
meas tran before_p16 find diff at=31870n
meas tran after_p16 find diff at=32191n
meas tran before_p31 find diff at=32495n
meas tran after_p31 find diff at=32816n
meas tran before_phalf find diff at=33120n
meas tran after_phalf find diff at=33441n
meas tran before_n1 find diff at=33745n
meas tran after_n1 find diff at=34066n
meas tran before_n15 find diff at=34370n
meas tran after_n15 find diff at=34691n
meas tran before_n16 find diff at=34995n
meas tran after_n16 find diff at=35316n
meas tran before_n31 find diff at=35620n
meas tran after_n31 find diff at=35941n
meas tran before_nhalf find diff at=36245n
meas tran after_nhalf find diff at=36566n

* vb around the 31-count firing on P
meas tran vb_rest find v(vb) at=32495n
meas tran vb_low min v(vb) from=32515.5n to=32813n
meas tran vb_high max v(vb) from=32515.5n to=32813n
meas tran vb_min min v(vb) from=32500.5n to=32813n

let lsb = 0.578f
let p1 = (before_p1 - after_p1) * ctop_p / lsb
let p15 = (before_p15 - after_p15) * ctop_p / lsb
let p16 = (before_p16 - after_p16) * ctop_p / lsb
let p31 = (before_p31 - after_p31) * ctop_p / lsb
let phalf = (before_phalf - after_phalf) * ctop_p / lsb
let n1 = (after_n1 - before_n1) * ctop_n / lsb
let n15 = (after_n15 - before_n15) * ctop_n / lsb
let n16 = (after_n16 - before_n16) * ctop_n / lsb
let n31 = (after_n31 - before_n31) * ctop_n / lsb
let nhalf = (after_nhalf - before_nhalf) * ctop_n / lsb

let packet_p_lsb = p15 / 15
let packet_n_lsb = n15 / 15
let packet_half_lsb = (phalf + nhalf) / 2
let packet_pn_gap_lsb = abs(p15 - n15)
let packet_31_lsb = p31
let droop = vecmax(vector(2) * 0 + abs(vb_low - vb_rest))
let rise_up = abs(vb_high - vb_rest)
if rise_up > droop
  let droop = rise_up
end
let vb_droop_mv = droop * 1000
let vb_peak_mv = abs(vb_min - vb_rest) * 1000

let packet_p1_lsb = p1
let packet_n1_lsb = n1
let packet_p16_lsb = p16 / 16
let packet_n16_lsb = n16 / 16
let packet_n31_lsb = n31
let half_ratio = packet_half_lsb / ((packet_p_lsb + packet_n_lsb) / 2)
let ctop_p_ff = ctop_p * 1e15
let ctop_n_ff = ctop_n * 1e15

echo "packet_p_lsb = $&packet_p_lsb"
echo "packet_n_lsb = $&packet_n_lsb"
echo "packet_half_lsb = $&packet_half_lsb"
echo "packet_pn_gap_lsb = $&packet_pn_gap_lsb"
echo "packet_31_lsb = $&packet_31_lsb"
echo "vb_droop_mv = $&vb_droop_mv"
echo "vb_peak_mv = $&vb_peak_mv"
echo "packet_p1_lsb = $&packet_p1_lsb"
echo "packet_n1_lsb = $&packet_n1_lsb"
echo "packet_p16_lsb = $&packet_p16_lsb"
echo "packet_n16_lsb = $&packet_n16_lsb"
echo "packet_n31_lsb = $&packet_n31_lsb"
echo "half_ratio = $&half_ratio"
echo "ctop_p_ff = $&ctop_p_ff"
echo "ctop_n_ff = $&ctop_n_ff"
.endc
.end
