DANSAR mid-scale conversions, quiet and with supply ripple

.include tests/cases/trim_pins_large.spice
.model dansar_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dansar_cosim.vvp"] delay=1n

* The mid-scale run (dither_half < 0) converts the centre of code 512 once quiet and then
* eight times rippled. A dithered run converts four inputs, (4 dither_half + j) / 8 LSB for
* j = 0 to 3, quiet and then rippled. A noiseless simulation repeats a quiet conversion
* exactly, so none is converted twice.
.param dither_half = -1
.param lsb = {2*vref/1024}
.param quiet = {dither_half < 0 ? 1 : 4}
.param conversions = {dither_half < 0 ? 9 : 8}
.param first = 2.5u
.param period = 10u
.param in0 = {dither_half < 0 ? 0.5*lsb : (4*dither_half + 0)*lsb/8}
.param in1 = {dither_half < 0 ? 0.5*lsb : (4*dither_half + 1)*lsb/8}
.param in2 = {dither_half < 0 ? 0.5*lsb : (4*dither_half + 2)*lsb/8}
.param in3 = {dither_half < 0 ? 0.5*lsb : (4*dither_half + 3)*lsb/8}

* supply with a 7.3125 MHz, 40 mV square ripple from a microsecond before the first
* rippled conversion. Conversions are 73.125 ripple periods apart, so each sees another
* phase, and the second dithered half starts half a period later.
.param ripple_start = {first + quiet*period - 1u + (dither_half > 0 ? 68.375n : 0)}
vddq vddq 0 {vdd}
vripple vdda_s vddq pulse(0 40m {ripple_start} 2n 2n 66.375n 136.75n)
rdda vdda_s vdda 1
vddd vddd 0 {vdd}

* reference and inputs through 1 kOhm, each input changed in cycle 13 of the conversion before
vrefs vrefs 0 {vref}
rref vrefs vref 1k
.param change = 8.5u
vinps vinp_s 0 pwl(0 {0.5+in0/2}
+ {first+0*period+change} {0.5+in0/2} {first+0*period+change+1n} {0.5+in1/2}
+ {first+1*period+change} {0.5+in1/2} {first+1*period+change+1n} {0.5+in2/2}
+ {first+2*period+change} {0.5+in2/2} {first+2*period+change+1n} {0.5+in3/2}
+ {first+3*period+change} {0.5+in3/2} {first+3*period+change+1n} {0.5+in0/2}
+ {first+4*period+change} {0.5+in0/2} {first+4*period+change+1n} {0.5+in1/2}
+ {first+5*period+change} {0.5+in1/2} {first+5*period+change+1n} {0.5+in2/2}
+ {first+6*period+change} {0.5+in2/2} {first+6*period+change+1n} {0.5+in3/2})
vinns vinn_s 0 pwl(0 {0.5-in0/2}
+ {first+0*period+change} {0.5-in0/2} {first+0*period+change+1n} {0.5-in1/2}
+ {first+1*period+change} {0.5-in1/2} {first+1*period+change+1n} {0.5-in2/2}
+ {first+2*period+change} {0.5-in2/2} {first+2*period+change+1n} {0.5-in3/2}
+ {first+3*period+change} {0.5-in3/2} {first+3*period+change+1n} {0.5-in0/2}
+ {first+4*period+change} {0.5-in0/2} {first+4*period+change+1n} {0.5-in1/2}
+ {first+5*period+change} {0.5-in1/2} {first+5*period+change+1n} {0.5-in2/2}
+ {first+6*period+change} {0.5-in2/2} {first+6*period+change+1n} {0.5-in3/2})
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* clock through 50 Ohm, reset released before the edge that starts the first conversion
vclk clks 0 pulse(0 {vdd} 0 1n 1n 311.5n 625n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.9u 0 1.901u {vdd})
rrst rsts rst_n 1k

* trim pins and trim-mode inputs
vtrim0 trim0 0 {vdd*(floor(((count5<0)?count5+32:count5)/1)-2*floor(((count5<0)?count5+32:count5)/2))}
vtrim1 trim1 0 {vdd*(floor(((count5<0)?count5+32:count5)/2)-2*floor(((count5<0)?count5+32:count5)/4))}
vtrim2 trim2 0 {vdd*(floor(((count5<0)?count5+32:count5)/4)-2*floor(((count5<0)?count5+32:count5)/8))}
vtrim3 trim3 0 {vdd*(floor(((count5<0)?count5+32:count5)/8)-2*floor(((count5<0)?count5+32:count5)/16))}
vtrim4 trim4 0 {vdd*(floor(((count5<0)?count5+32:count5)/16)-2*floor(((count5<0)?count5+32:count5)/32))}
vtrim5 trim5 0 {vdd*(floor(((count6<0)?count6+32:count6)/1)-2*floor(((count6<0)?count6+32:count6)/2))}
vtrim6 trim6 0 {vdd*(floor(((count6<0)?count6+32:count6)/2)-2*floor(((count6<0)?count6+32:count6)/4))}
vtrim7 trim7 0 {vdd*(floor(((count6<0)?count6+32:count6)/4)-2*floor(((count6<0)?count6+32:count6)/8))}
vtrim8 trim8 0 {vdd*(floor(((count6<0)?count6+32:count6)/8)-2*floor(((count6<0)?count6+32:count6)/16))}
vtrim9 trim9 0 {vdd*(floor(((count6<0)?count6+32:count6)/16)-2*floor(((count6<0)?count6+32:count6)/32))}
vtrim10 trim10 0 {vdd*(floor(((count7<0)?count7+32:count7)/1)-2*floor(((count7<0)?count7+32:count7)/2))}
vtrim11 trim11 0 {vdd*(floor(((count7<0)?count7+32:count7)/2)-2*floor(((count7<0)?count7+32:count7)/4))}
vtrim12 trim12 0 {vdd*(floor(((count7<0)?count7+32:count7)/4)-2*floor(((count7<0)?count7+32:count7)/8))}
vtrim13 trim13 0 {vdd*(floor(((count7<0)?count7+32:count7)/8)-2*floor(((count7<0)?count7+32:count7)/16))}
vtrim14 trim14 0 {vdd*(floor(((count7<0)?count7+32:count7)/16)-2*floor(((count7<0)?count7+32:count7)/32))}
vtrim15 trim15 0 {vdd*(floor(((count8<0)?count8+32:count8)/1)-2*floor(((count8<0)?count8+32:count8)/2))}
vtrim16 trim16 0 {vdd*(floor(((count8<0)?count8+32:count8)/2)-2*floor(((count8<0)?count8+32:count8)/4))}
vtrim17 trim17 0 {vdd*(floor(((count8<0)?count8+32:count8)/4)-2*floor(((count8<0)?count8+32:count8)/8))}
vtrim18 trim18 0 {vdd*(floor(((count8<0)?count8+32:count8)/8)-2*floor(((count8<0)?count8+32:count8)/16))}
vtrim19 trim19 0 {vdd*(floor(((count8<0)?count8+32:count8)/16)-2*floor(((count8<0)?count8+32:count8)/32))}
vtrim20 trim20 0 {vdd*(floor(((count9<0)?count9+32:count9)/1)-2*floor(((count9<0)?count9+32:count9)/2))}
vtrim21 trim21 0 {vdd*(floor(((count9<0)?count9+32:count9)/2)-2*floor(((count9<0)?count9+32:count9)/4))}
vtrim22 trim22 0 {vdd*(floor(((count9<0)?count9+32:count9)/4)-2*floor(((count9<0)?count9+32:count9)/8))}
vtrim23 trim23 0 {vdd*(floor(((count9<0)?count9+32:count9)/8)-2*floor(((count9<0)?count9+32:count9)/16))}
vtrim24 trim24 0 {vdd*(floor(((count9<0)?count9+32:count9)/16)-2*floor(((count9<0)?count9+32:count9)/32))}
vcalen cal_en 0 0
vcalbit0 cal_bit0 0 0
vcalbit1 cal_bit1 0 0
vcalbit2 cal_bit2 0 0
vcaldir cal_dir 0 0
vcalcount0 cal_count0 0 0
vcalcount1 cal_count1 0 0
vcalcount2 cal_count2 0 0
vcalcount3 cal_count3 0 0
vcalcount4 cal_count4 0 0
vcalcount5 cal_count5 0 0
vcalcount6 cal_count6 0 0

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
.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) i(vddq) i(vrefs)

.csparam vhalf = {vdd/2}
.csparam conversions = {conversions}
.csparam tstop = {first + (conversions - 1)*period + 8.1u}
.csparam current_from = {first}
.csparam current_to = {first + period}

.control
tran 10n $&tstop 0 50n

* codes in cycle 12 of each conversion
let k = 0
while k < conversions
  let tk = 10.4e-6 + k*10e-6
  unlet b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
  meas tran b9 find v(code9) at=$&tk
  meas tran b8 find v(code8) at=$&tk
  meas tran b7 find v(code7) at=$&tk
  meas tran b6 find v(code6) at=$&tk
  meas tran b5 find v(code5) at=$&tk
  meas tran b4 find v(code4) at=$&tk
  meas tran b3 find v(code3) at=$&tk
  meas tran b2 find v(code2) at=$&tk
  meas tran b1 find v(code1) at=$&tk
  meas tran b0 find v(code0) at=$&tk
  let code = 512*(b9 gt vhalf) + 256*(b8 gt vhalf) + 128*(b7 gt vhalf) + 64*(b6 gt vhalf) + 32*(b5 gt vhalf) + 16*(b4 gt vhalf) + 8*(b3 gt vhalf) + 4*(b2 gt vhalf) + 2*(b1 gt vhalf) + 1*(b0 gt vhalf)
  echo "conversion $&k code $&code"
  let k = k + 1
end

* supply and reference current over the first, quiet conversion
meas tran iq avg i(vddq) from=$&current_from to=$&current_to
meas tran ir avg i(vrefs) from=$&current_from to=$&current_to
let supply_ua = -(iq + ir)*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
