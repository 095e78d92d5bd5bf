* comparator decisions, strobe timing, kickback and supply current

.param period=625n
.param cm=1.0

Vdda vdda 0 {vdd}
Xdut inp inn clk en outp outn vdda 0 comparator

* Clock and enable
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
Rclk clk_src clk 50
Ven en_src 0 pulse({vdd} 0 {5*period+5n} 1n 1n {period-1n} {100*period})
Ren en_src en 1k

* Inputs, changed in each reset phase
* cycle         0      1        2        3      4      5 (en low)  6        7      8
* differential  +2 mV  -0.5 mV  +0.5 mV  -2 mV  +1 mV  -2 mV       -0.5 mV  +1 V   -0.5 mV
Vinp inp_src 0 pwl(0 {cm+1m}
+ {1*period+100n} {cm+1m} {1*period+101n} {cm-0.25m}
+ {2*period+100n} {cm-0.25m} {2*period+101n} {cm+0.25m}
+ {3*period+100n} {cm+0.25m} {3*period+101n} {cm-1m}
+ {4*period+100n} {cm-1m} {4*period+101n} {cm+0.5m}
+ {5*period+100n} {cm+0.5m} {5*period+101n} {cm-1m}
+ {6*period+100n} {cm-1m} {6*period+101n} {cm-0.25m}
+ {7*period+100n} {cm-0.25m} {7*period+101n} {cm+0.5}
+ {8*period+100n} {cm+0.5} {8*period+101n} {cm-0.25m})
Vinn inn_src 0 pwl(0 {cm-1m}
+ {1*period+100n} {cm-1m} {1*period+101n} {cm+0.25m}
+ {2*period+100n} {cm+0.25m} {2*period+101n} {cm-0.25m}
+ {3*period+100n} {cm-0.25m} {3*period+101n} {cm+1m}
+ {4*period+100n} {cm+1m} {4*period+101n} {cm-0.5m}
+ {5*period+100n} {cm-0.5m} {5*period+101n} {cm+1m}
+ {6*period+100n} {cm+1m} {6*period+101n} {cm+0.25m}
+ {7*period+100n} {cm+0.25m} {7*period+101n} {cm-0.5}
+ {8*period+100n} {cm-0.5} {8*period+101n} {cm+0.25m})
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* MSB-side top plates
Ctop_p inp 0 310f
Ctop_n inn 0 310f

.options num_threads=1
.control
save clk inp inn inp_src inn_src outp outn vdda i(vdda) xdut.strobe

* The latch regenerates in a few tens of picoseconds. With a 1 ns maximum
* step a 1 mV decision came out wrong, so the step is held to 20 ps.
tran 10p 5650n 0 20p

let period = 625n
let supply = v(vdda)[0]
let half = supply / 2
let strobe_level = 0.1 * supply
compose outp_high values 1 0 1 0 1 1 0 1 0
compose strobed values 1 1 1 1 1 0 1 1 1

* Decisions, held through reset and the next rising edge
let errors = 0
let strobe_delay = 1
let decision = 0
let k = 0
while k lt 9
  let sign = outp_high[k]
  let t_fall = k * period + period / 2
  let t_valid = (k + 1) * period - 2n
  let t_hold = (k + 1) * period + 10n
  let t_before = (k + 1) * period + period / 2 - 2n
  let outp_valid = -1
  let outn_valid = -1
  let outp_hold = -1
  let outn_hold = -1
  meas tran outp_valid find v(outp) at=$&t_valid
  meas tran outn_valid find v(outn) at=$&t_valid
  meas tran outp_hold find v(outp) at=$&t_hold
  meas tran outn_hold find v(outn) at=$&t_hold
  if sign gt 0
    let good = (outp_valid gt 0.9 * supply) * (outn_valid lt 0.1 * supply) * (outp_hold gt 0.9 * supply) * (outn_hold lt 0.1 * supply)
  else
    let good = (outn_valid gt 0.9 * supply) * (outp_valid lt 0.1 * supply) * (outn_hold gt 0.9 * supply) * (outp_hold lt 0.1 * supply)
  end
  if k lt 8
    let outp_before = -1
    meas tran outp_before find v(outp) at=$&t_before
    let good = good * ((outp_before gt half) eq (sign gt 0))
  end
  let errors = errors + (good lt 1)

  let t_clk = -1
  let t_strobe = -1
  let t_window = t_fall - 20n
  meas tran t_clk when v(clk)=$&half fall=1 td=$&t_window
  if strobed[k] gt 0
    meas tran t_strobe when v(xdut.strobe)=$&strobe_level rise=1 td=$&t_clk
    if t_strobe gt t_clk
      let delay_now = t_strobe - t_clk
      if delay_now lt strobe_delay
        let strobe_delay = delay_now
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

  if strobed[k] gt 0 and k gt 0
    let t_outp = -1
    let t_outn = -1
    meas tran t_outp when v(outp)=$&half cross=1 td=$&t_clk
    meas tran t_outn when v(outn)=$&half cross=1 td=$&t_clk
    let t_both = t_outp
    if t_outn gt t_outp
      let t_both = t_outn
    end
    if t_outp gt t_clk and t_outn gt t_clk and t_both lt t_clk + period / 2
      if t_both - t_clk gt decision
        let decision = t_both - t_clk
      end
    else
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* Kickback at +1 mV (cycle 4): charge drawn from the top plates, P minus N
let into_p = (v(inp_src) - v(inp)) / 1k
let into_n = (v(inn_src) - v(inn)) / 1k
let charge = integ(into_p - into_n) - 310f * (v(inp) - v(inn))
let t_kick = 4 * period + period / 2 - 1n
let t_kick_end = t_kick + 100n
let t_kick_next = 5 * period + 95n
let charge_start = 0
let charge_max = 0
let charge_min = 0
let charge_next = 0
meas tran charge_start find charge at=$&t_kick
meas tran charge_max max charge from=$&t_kick to=$&t_kick_end
meas tran charge_min min charge from=$&t_kick to=$&t_kick_end
meas tran charge_next find charge at=$&t_kick_next
let kick_peak = abs(charge_max - charge_start)
if abs(charge_min - charge_start) gt kick_peak
  let kick_peak = abs(charge_min - charge_start)
end
let kick_fc = kick_peak * 1e15
let kick_residual_fc = abs(charge_next - charge_start) * 1e15

* Supply current: charge of a strobing cycle (its strobe and the reset after
* it) and of an idle cycle, weighted as a conversion, 10 strobes in 16 cycles
let charge_strobing = 0
let charge_idle = 0
let t_from = period + period / 2
let t_to = 5 * period + period / 2
let t_idle_to = 6 * period + period / 2
meas tran charge_strobing integ i(vdda) from=$&t_from to=$&t_to
meas tran charge_idle integ i(vdda) from=$&t_to to=$&t_idle_to
let comp_strobing_ua = -charge_strobing / (4 * period) * 1e6
let comp_ua = -(10 * charge_strobing / 4 + 6 * charge_idle) / (16 * period) * 1e6
let strobe_delay_ns = strobe_delay * 1e9
let decision_ns = decision * 1e9

echo "comp_errors = $&errors"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "decision_ns = $&decision_ns"
echo "comp_ua = $&comp_ua"
echo "comp_strobing_ua = $&comp_strobing_ua"
echo "kickback_fc = $&kick_fc"
echo "kickback_residual_fc = $&kick_residual_fc"
.endc
.end
