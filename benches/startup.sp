DANSAR ci_bias start-up from a 0 V supply
.include spice/ci_dac.spice

* supply ramp, the bias on its own source so that its current can be read
Vramp vdda_ramp 0 pwl(0 0 10u {vdd})
Rramp vdda_ramp vdda 10
Vbias_supply vdda vdda_bias 0

Xbias vb vdda_bias 0 ci_bias

* ci_dac idle as the load
Vref ref_src 0 {vref}
Rtopp ref_src topp 1k
Rtopn ref_src topn 1k
Rclk 0 clk 50
Rreleased 0 released 1k
Rfire 0 fire 1k
Xdac topp topn fire fire fire fire fire fire fire fire fire fire fire fire clk released vb vdda 0 ci_dac

.option num_threads=1
.save v(vb) v(vdda) v(xbias.degen) i(Vbias_supply)

.control
tran 20n 60u 0 50n
let ibias = i(Vbias_supply)
let idrop = v(vdda) - v(xbias.degen)

* finals from the last 5 us, left at zero if a measure fails
let ibias_final = 0
let drop_final = 0
let vb_final = 0
meas tran ibias_final avg ibias from=55u to=60u
meas tran drop_final avg idrop from=55u to=60u
meas tran vb_final avg v(vb) from=55u to=60u

* last sample outside each 5 % band
let out_bias = abs(ibias - ibias_final) gt (0.05 * ibias_final)
let out_drop = abs(idrop - drop_final) gt (0.05 * drop_final)
let out_vb = abs(v(vb) - vb_final) gt (0.05 * vb_final)
let t_out = vecmax(time * ((out_bias + out_drop + out_vb) gt 0))

let settle = (t_out - 10u) * 1e6
if settle < 0
  let settle = 0
end

* a bias that never started reads as a slow start, not as a fast one
if ibias_final < 0.3u
  let settle = 1000
end
if vb_final < 0.05
  let settle = 1000
end
if drop_final < 0.01
  let settle = 1000
end

let ibias_ua = ibias_final * 1e6
echo "settle_us = $&settle"
echo "vb_final = $&vb_final"
echo "ibias_ua = $&ibias_ua"
.endc
.end
