* comparator decisions from floating top plates, at the converter's simulation settings

.param period=625n
.param cm=1.0

Vdda vdda 0 {vdd}
Xdut inp inn clk en outp outn vdda 0 comparator

* Clock and enable, low for cycle 7
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
Rclk clk_src clk 50
Ven en_src 0 pulse({vdd} 0 {7*period+5n} 1n 1n {period-1n} {100*period})
Ren en_src en 1k

* Input levels, changed early in each high phase
* cycle         0      1   2        3        4      5   6      7 (en low)  8        9      10      11       12
* differential  +2 mV  0   -0.5 mV  +0.5 mV  -2 mV  0   +2 mV  -2 mV       -0.5 mV  +1 mV  +1 V    -0.5 mV  0
Vinp inp_src 0 pwl(0 {cm+1m}
+ {1*period+100n} {cm+1m} {1*period+101n} {cm}
+ {2*period+100n} {cm} {2*period+101n} {cm-0.25m}
+ {3*period+100n} {cm-0.25m} {3*period+101n} {cm+0.25m}
+ {4*period+100n} {cm+0.25m} {4*period+101n} {cm-1m}
+ {5*period+100n} {cm-1m} {5*period+101n} {cm}
+ {6*period+100n} {cm} {6*period+101n} {cm+1m}
+ {7*period+100n} {cm+1m} {7*period+101n} {cm-1m}
+ {8*period+100n} {cm-1m} {8*period+101n} {cm-0.25m}
+ {9*period+100n} {cm-0.25m} {9*period+101n} {cm+0.5m}
+ {10*period+100n} {cm+0.5m} {10*period+101n} {cm+0.5}
+ {11*period+100n} {cm+0.5} {11*period+101n} {cm-0.25m}
+ {12*period+100n} {cm-0.25m} {12*period+101n} {cm})
Vinn inn_src 0 pwl(0 {cm-1m}
+ {1*period+100n} {cm-1m} {1*period+101n} {cm}
+ {2*period+100n} {cm} {2*period+101n} {cm+0.25m}
+ {3*period+100n} {cm+0.25m} {3*period+101n} {cm-0.25m}
+ {4*period+100n} {cm-0.25m} {4*period+101n} {cm+1m}
+ {5*period+100n} {cm+1m} {5*period+101n} {cm}
+ {6*period+100n} {cm} {6*period+101n} {cm-1m}
+ {7*period+100n} {cm-1m} {7*period+101n} {cm+1m}
+ {8*period+100n} {cm+1m} {8*period+101n} {cm+0.25m}
+ {9*period+100n} {cm+0.25m} {9*period+101n} {cm-0.5m}
+ {10*period+100n} {cm-0.5m} {10*period+101n} {cm-0.5}
+ {11*period+100n} {cm-0.5} {11*period+101n} {cm+0.25m}
+ {12*period+100n} {cm+0.25m} {12*period+101n} {cm})
Rinp inp_src inp_set 1k
Rinn inn_src inn_set 1k

* Top-plate reset
* The plates are set through transmission gates from 150 ns to 250 ns into each
* high phase and float through the strobe, as the MSB-side plates do after sampling.
* The switch wells have their own supply to keep their current out of i(vdda).
Vwell well 0 {vdd}
Vreset reset_src 0 pulse(0 {vdd} 150n 1n 1n 98n {period})
Vreset_bar reset_bar_src 0 pulse({vdd} 0 150n 1n 1n 98n {period})
Rreset reset_src reset 50
Rreset_bar reset_bar_src reset_bar 50
XMset_p_n inp reset inp_set 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low threshold, on at ss_cold
XMset_p_p inp reset_bar inp_set well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low threshold, on at ss_cold
XMset_n_n inn reset inn_set 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low threshold, on at ss_cold
XMset_n_p inn reset_bar inn_set well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low threshold, on at ss_cold
Ctop_p inp 0 310f
Ctop_n inn 0 310f

* The converter's top-level transient runs with these options and a 50 ns step
* limit, so the decisions are checked that way first. A second run with a 20 ps
* step checks them again and gives the strobe timing, kickback and current, which
* the coarse time points would blur. Without XSPICE models trtol is 7 anyway.
.options xtrtol=7 klu num_threads=1

.control
save clk inp inn outp outn vdda i(vdda) xdut.strobe xdut.latch_p xdut.latch_n
set errors_total = 0
set undecided_total = 0
set decision_worst = 0
foreach max_step 50n 20p
  tran 1n 8200n 0 $max_step

  let period = 625n
  let cycles = 13
  let supply = v(vdda)[0]
  let half = supply / 2
  let strobe_level = 0.1 * supply
  let valid_gap = 0.9 * supply
  let latch_diff = abs(v(xdut.latch_p) - v(xdut.latch_n))
  let out_diff = v(outp) - v(outn)
  * expected outp: 1 high, 0 low, 2 either (equal inputs)
  compose expected values 1 2 0 1 0 2 1 1 0 1 1 0 2
  compose strobed values 1 1 1 1 1 1 1 0 1 1 1 1 1

  * Decisions, held through reset and up to the next strobe
  let errors = $errors_total
  let undecided = $undecided_total
  let decision = $decision_worst
  let strobe_delay = 1
  let previous = 1
  let k = 0
  while k lt cycles
    let t_fall = k * period + period / 2
    let t_valid = (k + 1) * period - 2n
    let t_hold = (k + 1) * period + 10n
    let t_before = (k + 1) * period + period / 2 - 2n
    let diff_valid = 0
    let diff_hold = 0
    let diff_before = 0
    meas tran diff_valid find out_diff at=$&t_valid
    meas tran diff_hold find out_diff at=$&t_hold
    if k lt cycles - 1
      meas tran diff_before find out_diff at=$&t_before
      let t_held = t_before
    else
      let diff_before = diff_hold
      let t_held = t_hold
    end

    * Whole hold window too. The latch nodes reset a few nanoseconds after the
    * rising edge, next to where the sequencer samples, and a held output can
    * dip there and recover before t_hold.
    let held_min = 0
    let held_max = 0
    meas tran held_min min out_diff from=$&t_valid to=$&t_held
    meas tran held_max max out_diff from=$&t_valid to=$&t_held

    let sign = expected[k]
    if sign gt 1
      let sign = diff_valid gt 0
    end
    if sign gt 0
      let good = (diff_valid gt valid_gap) * (diff_hold gt valid_gap) * (diff_before gt valid_gap) * (held_min gt valid_gap)
    else
      let good = (diff_valid lt -valid_gap) * (diff_hold lt -valid_gap) * (diff_before lt -valid_gap) * (held_max lt -valid_gap)
    end
    let errors = errors + (good lt 1)

    let t_clk = -1
    let t_strobe = -1
    let t_window = t_fall - 20n
    meas tran t_clk when v(clk)=$&half fall=1 td=$&t_window
    if strobed[k] gt 0
      meas tran t_strobe when v(xdut.strobe)=$&strobe_level rise=1 td=$&t_clk
      if t_strobe gt t_clk and t_clk gt 0
        let delay_now = t_strobe - t_clk
        if delay_now lt strobe_delay
          let strobe_delay = delay_now
        end

        * outputs and latch nodes 30 ns into the strobe
        let t_settled = t_strobe + 30n
        let latch_settled = 0
        let out_settled = 0
        meas tran latch_settled find latch_diff at=$&t_settled
        meas tran out_settled find out_diff at=$&t_settled
        let undecided = undecided + ((latch_settled lt valid_gap) or (abs(out_settled) lt valid_gap))

        * decision time: the latch resolved and, where the result changed, both outputs crossed
        let t_decided = -1
        meas tran t_decided when latch_diff=$&valid_gap rise=1 td=$&t_strobe
        if sign ne previous
          let t_outp = -1
          let t_outn = -1
          meas tran t_outp when v(outp)=$&half cross=1 td=$&t_strobe
          meas tran t_outn when v(outn)=$&half cross=1 td=$&t_strobe
          if t_outp gt t_decided
            let t_decided = t_outp
          end
          if t_outn gt t_decided
            let t_decided = t_outn
          end
          if t_outp lt t_strobe or t_outn lt t_strobe
            let t_decided = -1
          end
        end
        if t_decided gt t_strobe and t_decided lt t_clk + period / 2
          if t_decided - t_clk gt decision
            let decision = t_decided - t_clk
          end
        else
          let errors = errors + 1
        end
      else
        let errors = errors + 1
      end
    else
      let t_end = (k + 1) * period
      let strobe_peak = 1
      meas tran strobe_peak max v(xdut.strobe) from=$&t_fall to=$&t_end
      let errors = errors + (strobe_peak gt strobe_level)
    end
    let previous = sign
    let k = k + 1
  end
  set errors_total = "$&errors"
  set undecided_total = "$&undecided"
  set decision_worst = "$&decision"
end

* Kickback on the floating plates
* Charge drawn from the P plate minus the N plate, from the differential shift on
* 310 fF, in a strobe of each sign: its peak and what remains before the next reset.
let plate_diff = v(inp) - v(inn)
let kick_peak = 0
let kick_residual = 0
foreach k 8 9
  let t_kick = $k * period + period / 2 - 1n
  let t_kick_end = t_kick + 100n
  let t_kick_next = ($k + 1) * period + 145n
  let diff_start = 0
  let diff_max = 0
  let diff_min = 0
  let diff_next = 0
  meas tran diff_start find plate_diff at=$&t_kick
  meas tran diff_max max plate_diff from=$&t_kick to=$&t_kick_end
  meas tran diff_min min plate_diff from=$&t_kick to=$&t_kick_end
  meas tran diff_next find plate_diff at=$&t_kick_next
  let peak_now = abs(diff_max - diff_start)
  if abs(diff_min - diff_start) gt peak_now
    let peak_now = abs(diff_min - diff_start)
  end
  if peak_now gt kick_peak
    let kick_peak = peak_now
  end
  if abs(diff_next - diff_start) gt kick_residual
    let kick_residual = abs(diff_next - diff_start)
  end
end
let kick_fc = kick_peak * 310f * 1e15
let kick_residual_fc = kick_residual * 310f * 1e15

* Supply current
* Charge of four strobing cycles (each strobe and the reset after it) and of the
* idle cycle, weighted as a conversion: 10 strobes in 16 cycles.
let charge_strobing = 0
let charge_idle = 0
let t_from = 2 * period + period / 2
let t_to = 6 * period + period / 2
let t_idle_from = 7 * period + period / 2
let t_idle_to = 8 * period + period / 2
meas tran charge_strobing integ i(vdda) from=$&t_from to=$&t_to
meas tran charge_idle integ i(vdda) from=$&t_idle_from to=$&t_idle_to
let comp_strobing_ua = -charge_strobing / (4 * period) * 1e6
let comp_ua = -(10 * charge_strobing / 4 + 6 * charge_idle) / (16 * period) * 1e6
let strobe_delay_ns = strobe_delay * 1e9
let decision_ns = decision * 1e9

echo "comp_errors = $&errors"
echo "undecided = $&undecided"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "decision_ns = $&decision_ns"
echo "comp_ua = $&comp_ua"
echo "comp_strobing_ua = $&comp_strobing_ua"
echo "kickback_fc = $&kick_fc"
echo "kickback_residual_fc = $&kick_residual_fc"
.endc
.end
