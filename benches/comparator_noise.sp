* comparator input-referred noise, an estimate from .noise

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate. The first stage is held at its
* integration-phase operating point, its differential output current noise
* is referred to the input by its transconductance, and the input noise
* density is integrated from 1 Hz to 1/(2 t_int), the noise bandwidth of an
* integration of length t_int. A transient of the same cell gives t_int and
* the operating point.

.param cm=1.0
.param period=625n

Vdda vdda 0 {vdd}

* Transient copy, 1 mV at the input
Xtran tran_inp tran_inn tran_clk tran_en tran_outp tran_outn vdda 0 comparator
Vtran_clk tran_clk_src 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
Rtran_clk tran_clk_src tran_clk 50
Vtran_en tran_en_src 0 {vdd}
Rtran_en tran_en_src tran_en 1k
Vtran_inp tran_inp_src 0 {cm+0.5m}
Vtran_inn tran_inn_src 0 {cm-0.5m}
Rtran_inp tran_inp_src tran_inp 1k
Rtran_inn tran_inn_src tran_inn 1k
Ctran_inp tran_inp 0 310f
Ctran_inn tran_inn 0 310f

* Noise copy, strobing
* The source resistors are noiseless because the row is the comparator's own
* noise. The integration nodes are held by sources, whose currents are the
* output.
Xnoise inp inn clk en outp outn vdda 0 comparator
Vclk clk_src 0 0
Rclk clk_src clk 50
Ven en_src 0 {vdd}
Ren en_src en 1k
Vinp inp_src 0 dc {cm} ac 1
Vinn inn_src 0 dc {cm}
Rinp inp_src inp 1k noisy=0
Rinn inn_src inn 1k noisy=0
Vhold_p xnoise.di_p 0 1.2
Vhold_n xnoise.di_n 0 1.2
Hout_p out_p 0 Vhold_p 1
Hout_n out_n 0 Vhold_n 1

* KLU breaks .noise
.options sparse num_threads=1

.control
save out_p out_n vdda tran_clk xtran.di_p xtran.di_n xtran.latch_p xtran.latch_n
tran 10p 400n 0 20p

* Integration window
* It starts when the integration nodes have fallen 5 % below the supply and
* ends when the latch nodes are 10 % of the supply apart. The latch nodes sit
* above ground during the integration, so their level marks nothing.
let supply = v(vdda)[0]
let di_common = (v(xtran.di_p) + v(xtran.di_n)) / 2
let di_diff = v(xtran.di_n) - v(xtran.di_p)
let latch_diff = abs(v(xtran.latch_p) - v(xtran.latch_n))
let start_level = 0.95 * supply
let latch_level = 0.1 * supply
let t_start = -1
let t_end = -1
meas tran t_start when di_common=$&start_level fall=1
meas tran t_end when latch_diff=$&latch_level rise=1
if t_start lt 0 or t_end le t_start
  echo "comparator_noise: integration window not found"
  quit 1
end
let diff_end = 0
let v_mid = -1
let t_mid = (t_start + t_end) / 2
meas tran diff_end find di_diff at=$&t_end
meas tran v_mid find di_common at=$&t_mid

let t_int = t_end - t_start
let t_int_ns = t_int * 1e9
let gain = diff_end / 1m
let f_high = 1 / (2 * t_int)
echo "integration_ns = $&t_int_ns"
echo "integration_gain = $&gain"
echo "hold_v = $&v_mid"

* Noise at the middle of the window
alter @vhold_p[dc] = $&v_mid
alter @vhold_n[dc] = $&v_mid
save all
noise v(out_p, out_n) vinp dec 20 1 $&f_high
setplot noise2
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
