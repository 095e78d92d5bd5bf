DANSAR ci_bias start-up with the supply held up, from the state with no current
.include spice/ci_dac.spice

* The supply is up from the start. The operating point is taken with every bias node held
* where a stopped bias leaves it (pgate at the supply, the NMOS gates and vb at ground);
* the holds are released at t = 0 and the bias must find its running state by itself.
Vsupply vdda_src 0 {vdd}
Rsupply vdda_src vdda 10
Vbias_supply vdda vdda_bias 0
Xbias vb vdda_bias 0 ci_bias
.ic v(xbias.pgate)={vdd} v(xbias.ngate)=0 v(xbias.replica)=0 v(xbias.shift)=0 v(vb)=0
+ v(xbias.kick)=0 v(xbias.gs_drain)=0 v(xbias.gs_gate)=0

* ci_dac idle as the load
Vref ref_src 0 {vref}
Rtopp ref_src topp 1k
Rtopn ref_src topn 1k
Rclk 0 clk 50
Rreleased 0 released 1k
Rfire 0 fire 1k
Xdac topp topn fire fire fire fire fire fire fire fire fire fire fire fire clk released vb vdda 0 ci_dac

.option num_threads=1 method=gear
.save v(vb) i(Vbias_supply)

.control
tran 20n 60u 0 50n
let ibias = i(Vbias_supply)

* finals from the last 5 us, left at zero if a measure fails
let ibias_final = 0
let vb_final = 0
meas tran ibias_final avg ibias from=55u to=60u
meas tran vb_final avg v(vb) from=55u to=60u

* last sample outside each 5 % band, from the release
let out_bias = abs(ibias - ibias_final) gt (0.05 * ibias_final)
let out_vb = abs(v(vb) - vb_final) gt (0.05 * vb_final)
let settle = vecmax(time * ((out_bias + out_vb) gt 0)) * 1e6

* a bias that stays stopped reads as a slow start, not as a fast one
if ibias_final < 0.3u
  let settle = 1000
end
if vb_final < 0.05
  let settle = 1000
end

let ibias_ua = ibias_final * 1e6
echo "settle_us = $&settle"
echo "vb_final = $&vb_final"
echo "ibias_ua = $&ibias_ua"
.endc
.end
