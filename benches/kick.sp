DANSAR comparator kick on the top plates in bit-9 trim frames

.include tests/cases/trim_pins_zero.spice
.model dansar_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dansar_cosim.vvp"] delay=1n

* supplies
vddq vddq 0 {vdd}
rdda vddq vdda 1
vddd vddd 0 {vdd}

* reference and input through 1 kOhm
* The input is 128 LSB, large enough to read the array attenuation at the MSB trial.
vrefs vrefs 0 {vref}
rref vrefs vref 1k
.param lsb = {2*vref/1024}
.param vdiff = {128*lsb}
vinps vinps 0 {0.5+vdiff/2}
vinns vinns 0 {0.5-vdiff/2}
rinp vinps vinp 1k
rinn vinns vinn 1k

* clock through 50 Ohm, reset released after the bias has settled
vclk clks 0 pulse(0 {vdd} 0 1n 1n 311.5n 625n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 0.99u 0 0.991u {vdd})
rrst rsts rst_n 1k

* trim pins at zero, bit 9 selected, cal_count = -2 (one cell)
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0
vtrim8 trim8 0 0
vtrim9 trim9 0 0
vtrim10 trim10 0 0
vtrim11 trim11 0 0
vtrim12 trim12 0 0
vtrim13 trim13 0 0
vtrim14 trim14 0 0
vtrim15 trim15 0 0
vtrim16 trim16 0 0
vtrim17 trim17 0 0
vtrim18 trim18 0 0
vtrim19 trim19 0 0
vtrim20 trim20 0 0
vtrim21 trim21 0 0
vtrim22 trim22 0 0
vtrim23 trim23 0 0
vtrim24 trim24 0 0
vcalen cal_en 0 0
vcalbit0 cal_bit0 0 0
vcalbit1 cal_bit1 0 0
vcalbit2 cal_bit2 0 {vdd}
vcaldir cal_dir 0 0
vcalcount0 cal_count0 0 0
vcalcount1 cal_count1 0 {vdd}
vcalcount2 cal_count2 0 {vdd}
vcalcount3 cal_count3 0 {vdd}
vcalcount4 cal_count4 0 {vdd}
vcalcount5 cal_count5 0 {vdd}
vcalcount6 cal_count6 0 {vdd}

xdut vinp vinn vref vdda 0 vddd 0 clk rst_n
+ trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ cal_en cal_bit2 cal_bit1 cal_bit0 cal_dir cal_count6 cal_count5 cal_count4 cal_count3 cal_count2 cal_count1 cal_count0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_out dansar
.include spice/ci_dac.spice
.include spice/dansar.spice

* XSPICE would cut trtol to 1 for the whole circuit, which triples the time steps at
* every clock edge; the bridges' events are breakpoints anyway. At the default reltol
* the ci-cell nodes jump by 0.45 V when their discharge ends, so it is 1e-4.
.options xtrtol=7 klu reltol=1e-4

.csparam vsupply = {vdd}
.csparam vinput = {vdiff}
.csparam vlsb = {lsb}

.control
save v(xdut.topmp) v(xdut.topmn) v(xdut.xcomp.strobe) v(xdut.xcomp.latch_p) v(xdut.xcomp.latch_n)
let strobe_high = 0.5 * vsupply
let strobe_low = 0.1 * vsupply
let t_limit = 12u

* Three strobes: the MSB trial of a normal conversion, then bit-9 trim frames with
* cal_dir 0 and 1. Each pin changes while the strobe before its frame is high, so the
* rising edge that ends that strobe starts the frame with the new pin.
stop when v(xdut.xcomp.strobe) > $&strobe_high
tran 10n $&t_limit 0 50n
alter vcalen dc=$&vsupply
delete all
stop when v(xdut.xcomp.strobe) < $&strobe_low
resume
delete all
stop when v(xdut.xcomp.strobe) > $&strobe_high
resume
alter vcaldir dc=$&vsupply
delete all
stop when v(xdut.xcomp.strobe) < $&strobe_low
resume
delete all
stop when v(xdut.xcomp.strobe) > $&strobe_high
resume
delete all
stop when v(xdut.xcomp.strobe) < $&strobe_low
resume
delete all

let plate_diff = v(xdut.topmp) - v(xdut.topmn)
let latch_diff = abs(v(xdut.xcomp.latch_p) - v(xdut.xcomp.latch_n))
let strobe_level = 0.1 * vsupply
let decided_level = 0.1 * vsupply
let t_end = time[length(time) - 1]

* Strobe edges and decisions
* The decision is taken when the latch nodes are 10 % of the supply apart, where the
* noise bench ends the integration: the plates can no longer turn the latch then.
let failed = 0
let t_strobe = vector(3)
let t_decided = vector(3)
let k = 0
while k < 3
  let t_rise = -1
  let t_done = -1
  let edge = k + 1
  meas tran t_rise when v(xdut.xcomp.strobe)=$&strobe_level rise=$&edge
  if t_rise gt 0
    meas tran t_done when latch_diff=$&decided_level rise=1 td=$&t_rise
  end
  if t_rise le 0 or t_done le t_rise
    echo "kick: strobe or decision $&edge not found"
    let failed = 1
  end
  let t_strobe[k] = t_rise
  let t_decided[k] = t_done
  let k = k + 1
end
if failed gt 0
  quit 1
end

* Array attenuation at the MSB trial
* The DAC sits at mid-scale, so the plates hold -a * vdiff until the strobe.
let t_msb = t_strobe[0] - 1n
let msb_diff = 0
meas tran msb_diff find plate_diff at=$&t_msb
let attenuation = -msb_diff / vinput
if attenuation lt 0.3 or attenuation gt 1
  echo "kick: attenuation $&attenuation out of range"
  quit 1
end
let plate_lsb = attenuation * vlsb
echo "attenuation = $&attenuation"

* Plate movement from 1 ns before the strobe to the decision
let kick_worst = 0
let k = 1
while k < 3
  let t_from = t_strobe[k] - 1n
  let t_to = t_decided[k]
  let diff_from = 1
  let diff_max = 1
  let diff_min = 1
  meas tran diff_from find plate_diff at=$&t_from
  meas tran diff_max max plate_diff from=$&t_from to=$&t_to
  meas tran diff_min min plate_diff from=$&t_from to=$&t_to
  let move_up = (diff_max - diff_from) / plate_lsb
  let move_down = (diff_from - diff_min) / plate_lsb
  let before_lsb = diff_from / plate_lsb
  let delay_ns = (t_to - t_strobe[k]) * 1e9
  echo "frame $&k plates $&before_lsb LSB, up $&move_up, down $&move_down, decided $&delay_ns ns after the strobe"
  if move_up gt kick_worst
    let kick_worst = move_up
  end
  if move_down gt kick_worst
    let kick_worst = move_down
  end
  let k = k + 1
end
let kick_lsb = kick_worst
echo "kick_lsb = $&kick_lsb"
.endc
.end
