DANSAR ci_bias step response of the Vgs/R divider loop
.include spice/ci_dac.spice

* supply and bias
Vsupply vdda_src 0 pwl(0 0 2u {vdd})
Rsupply vdda_src vdda 10
Xbias vb vdda 0 ci_bias

* ci_dac idle as the load
Vref ref_src 0 {vref}
Rtopp ref_src topp 1k
Rtopn ref_src topn 1k
Rclk 0 clk 50
Rreleased 0 released 1k
Rfire 0 fire 1k
Xdac topp topn fire fire fire fire fire fire fire fire fire fire fire fire clk released vb vdda 0 ci_dac

* a tenth of the Ngs drain current, stepped in with a 1 ns edge once the bias has settled
Istep 0 xbias.gs_drain pwl(0 0 20u 0 20.001u 6n)

.option num_threads=1
.save v(xbias.gs_gate) v(vb)

.control
tran 2n 40u
let before = 0
let final = 0
let peak = 0
meas tran before find v(xbias.gs_gate) at=19.9u
meas tran final avg v(xbias.gs_gate) from=38u to=40u
meas tran peak max v(xbias.gs_gate) from=20u to=40u

* overshoot past the final value, in percent of the step
let loop_step_mv = (final - before) * 1000
let loop_overshoot_pct = 100 * (peak - final) / (final - before)

* a loop that does not move reads as a full overshoot
if abs(final - before) < 0.5m
  let loop_overshoot_pct = 100
end

echo "loop_overshoot_pct = $&loop_overshoot_pct"
echo "loop_step_mv = $&loop_step_mv"
.endc
.end
