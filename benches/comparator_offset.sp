* comparator input-referred offset, found by a successive-approximation search of the input

.param period=625n
.param cm=1.0

Vdda vdda 0 {vdd}
Xdut inp inn clk en outp outn vdda 0 comparator

* Clock and enable
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
Rclk clk_src clk 50
Ven en_src 0 {vdd}
Ren en_src en 1k

* Input levels, changed by the search between cycles
Vinp inp_src 0 dc {cm}
Vinn inn_src 0 dc {cm}
Rinp inp_src inp_set 1k
Rinn inn_src inn_set 1k

* Top-plate reset
* The plates are set through transmission gates from 150 ns to 250 ns into each
* high phase and float through the strobe, as the MSB-side plates do after sampling.
* The offset is read on the plates, so the switches' own charge injection drops out.
Vwell well 0 {vdd}
Vreset reset_src 0 pulse(0 {vdd} 150n 1n 1n 98n {period})
Vreset_bar reset_bar_src 0 pulse({vdd} 0 150n 1n 1n 98n {period})
Rreset reset_src reset 50
Rreset_bar reset_bar_src reset_bar 50
XMset_p_n inp reset inp_set 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMset_p_p inp reset_bar inp_set well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMset_n_n inn reset inn_set 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMset_n_p inn reset_bar inn_set well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ctop_p inp 0 310f
Ctop_n inn 0 310f

.options klu num_threads=1 reltol=1e-4

.csparam vsupply = {vdd}
.csparam common = {cm}
.csparam cycle = {period}

.control
save inp inn outp outn xdut.strobe
let half = 0.5 * vsupply
let strobe_level = 0.1 * vsupply

* Search
* Cycle 0 warms up at zero input. Each later cycle strobes at the level set after
* the decision before, read 20 ns before its rising edge. The first step of 16 mV
* covers offsets up to 32 mV, and 13 decisions leave 4 uV.
let steps = 14
let levels = vector(steps)
let decisions = vector(steps)
let level = 0
let step = 16m
let t_total = (steps + 1) * cycle
let t_read = 2 * cycle - 20n
stop when time > $&t_read
tran 0.1n $&t_total 0 2n
let k = 0
while k < steps
  let last = length(time) - 1
  let out_diff = v(outp)[last] - v(outn)[last]
  let levels[k] = level
  let decisions[k] = out_diff gt 0
  if abs(out_diff) lt half
    echo "comparator_offset: cycle $&k undecided"
    quit 1
  end
  if k lt steps - 1
    if out_diff gt 0
      let level = level - step
    else
      let level = level + step
    end
    let step = step / 2
    let vp = common + level / 2
    let vn = common - level / 2
    alter vinp dc=$&vp
    alter vinn dc=$&vn
    delete all
    let t_read = t_read + cycle
    stop when time > $&t_read
    resume
  end
  let k = k + 1
end
delete all

* Flip
* The threshold lies between the lowest level decided high and the highest level
* decided low. Both must be seen and lie close together, or no offset is printed.
let low_level = -1
let high_level = 1
let low_cycle = -1
let high_cycle = -1
let k = 0
while k < steps
  if decisions[k] gt 0 and levels[k] lt high_level
    let high_level = levels[k]
    let high_cycle = k + 1
  end
  if decisions[k] lt 1 and levels[k] gt low_level
    let low_level = levels[k]
    let low_cycle = k + 1
  end
  let k = k + 1
end
if low_cycle lt 0 or high_cycle lt 0
  echo "comparator_offset: no flip within the search range"
  quit 1
end
if abs(high_level - low_level) gt 20u
  echo "comparator_offset: decisions do not bracket one threshold"
  quit 1
end

* Plate differential 1 ns before the strobes on either side of the flip
let plate_diff = v(inp) - v(inn)
let diff_high = 1
let diff_low = 1
let t_strobe = -1
let t_fall = high_cycle * cycle + cycle / 2
meas tran t_strobe when v(xdut.strobe)=$&strobe_level rise=1 td=$&t_fall
if t_strobe lt t_fall
  echo "comparator_offset: strobe not found"
  quit 1
end
let t_before = t_strobe - 1n
meas tran diff_high find plate_diff at=$&t_before
let t_strobe = -1
let t_fall = low_cycle * cycle + cycle / 2
meas tran t_strobe when v(xdut.strobe)=$&strobe_level rise=1 td=$&t_fall
if t_strobe lt t_fall
  echo "comparator_offset: strobe not found"
  quit 1
end
let t_before = t_strobe - 1n
meas tran diff_low find plate_diff at=$&t_before
let source_mv = (high_level + low_level) / 2 * 1e3
let offset_mv = (diff_high + diff_low) / 2 * 1e3
echo "source_offset_mv = $&source_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
