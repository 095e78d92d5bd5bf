DANSAR sampler and array: release timing, reset, bridge weight, LSB-side leakage and one-cycle reset

* supplies and reference
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* input at the centre of code 960
.param lsb = {2*vref/1024}
.param vdiff = {(960.5-512)*lsb}
vinps vinps 0 {0.5+vdiff/2}
vinns vinns 0 {0.5-vdiff/2}
rinp vinps vinp 1k
rinn vinns vinn 1k

* control, 1 ns edges through 1 kOhm
* After the leakage window bit 0 of both sides toggles (8.71 us to 8.86 us), which gives the
* LSB-side plate step of one LSB. Bit 9 then flips and moves the MSB-side plates about
* 0.5 V off vref, and a trim-like sampling phase of one clock cycle follows (8.95 us to
* 9.575 us, track low, DAC held), so every top plate is reset from far off vref.
vsample samples 0 pwl(0 {vdd} 1.25u {vdd} 1.251u 0 8.95u 0 8.951u {vdd} 9.575u {vdd} 9.576u 0)
rsample samples sample 1k
vtrack tracks 0 pwl(0 {vdd} 1.25u {vdd} 1.251u 0)
rtrack tracks track 1k
vdp10 dp10s 0 pwl(0 {vdd} 2.5e-06 {vdd} 2.501e-06 {0} 3.125e-06 {0} 3.126e-06 {vdd} 8.86u {vdd} 8.861u {0})
rdp10 dp10s dp10 1k
vdp9 dp9s 0 pwl(0 {vdd})
rdp9 dp9s dp9 1k
vdp8 dp8s 0 pwl(0 {vdd})
rdp8 dp8s dp8 1k
vdp7 dp7s 0 pwl(0 {vdd})
rdp7 dp7s dp7 1k
vdp6 dp6s 0 pwl(0 {0} 1.875e-06 {0} 1.876e-06 {vdd} 3.125e-06 {vdd} 3.126e-06 {0})
rdp6 dp6s dp6 1k
vdp5 dp5s 0 pwl(0 {vdd} 1.875e-06 {vdd} 1.876e-06 {0})
rdp5 dp5s dp5 1k
vdp4 dp4s 0 pwl(0 {vdd} 1.875e-06 {vdd} 1.876e-06 {0})
rdp4 dp4s dp4 1k
vdp3 dp3s 0 pwl(0 {vdd} 1.875e-06 {vdd} 1.876e-06 {0})
rdp3 dp3s dp3 1k
vdp2 dp2s 0 pwl(0 {vdd} 1.875e-06 {vdd} 1.876e-06 {0})
rdp2 dp2s dp2 1k
vdp1 dp1s 0 pwl(0 {vdd} 1.875e-06 {vdd} 1.876e-06 {0} 8.71u {0} 8.711u {vdd} 8.86u {vdd} 8.861u {0})
rdp1 dp1s dp1 1k
vdp0 dp0s 0 pwl(0 {vdd} 1.875e-06 {vdd} 1.876e-06 {0})
rdp0 dp0s dp0 1k
vdn10 dn10s 0 pwl(0 {0} 2.5e-06 {0} 2.501e-06 {vdd} 3.125e-06 {vdd} 3.126e-06 {0} 8.86u {0} 8.861u {vdd})
rdn10 dn10s dn10 1k
vdn9 dn9s 0 pwl(0 {0})
rdn9 dn9s dn9 1k
vdn8 dn8s 0 pwl(0 {0})
rdn8 dn8s dn8 1k
vdn7 dn7s 0 pwl(0 {0})
rdn7 dn7s dn7 1k
vdn6 dn6s 0 pwl(0 {vdd} 1.875e-06 {vdd} 1.876e-06 {0} 3.125e-06 {0} 3.126e-06 {vdd})
rdn6 dn6s dn6 1k
vdn5 dn5s 0 pwl(0 {0} 1.875e-06 {0} 1.876e-06 {vdd})
rdn5 dn5s dn5 1k
vdn4 dn4s 0 pwl(0 {0} 1.875e-06 {0} 1.876e-06 {vdd})
rdn4 dn4s dn4 1k
vdn3 dn3s 0 pwl(0 {0} 1.875e-06 {0} 1.876e-06 {vdd})
rdn3 dn3s dn3 1k
vdn2 dn2s 0 pwl(0 {0} 1.875e-06 {0} 1.876e-06 {vdd})
rdn2 dn2s dn2 1k
vdn1 dn1s 0 pwl(0 {0} 1.875e-06 {0} 1.876e-06 {vdd} 8.71u {vdd} 8.711u {0} 8.86u {0} 8.861u {vdd})
rdn1 dn1s dn1 1k
vdn0 dn0s 0 pwl(0 {0} 1.875e-06 {0} 1.876e-06 {vdd})
rdn0 dn0s dn0 1k

* blocks
xs vinp vinn sample track topmp toplp topmn topln
+ bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ released vref vdda 0 sampler
xcp topmp toplp bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 released vref vdda 0 cdac
xcn topmn topln bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 released vref vdda 0 cdac
xb topmp toplp topmn topln bridge
* comparator input load
ccmpp topmp 0 10f
ccmpn topmn 0 10f

.csparam vhalf = {vdd/2}
.csparam lsbv = {2*vref/1024}
.tran 1n 9.6u
.save v(topmp) v(topmn) v(toplp) v(topln) v(vref) v(xs.topg) v(xcp.pu10) v(released)

.control
run
let vd = v(topmp) - v(topmn)
meas tran t_off when v(xs.topg) = vhalf rise=1 td=1u
meas tran t_drv when v(xcp.pu10) = vhalf fall=1 td=1u
meas tran v_s0 find vd at=1.85u
meas tran v_s1 find vd at=2.45u
meas tran v_480 find vd at=3.05u
meas tran v_960 find vd at=3.7u
meas tran v_end find vd at=8.7u
let dmp = v(topmp) - v(vref)
meas tran e_mp find dmp at=1.2u
let dmn = v(topmn) - v(vref)
meas tran e_mn find dmn at=1.2u
let dlp = v(toplp) - v(vref)
meas tran e_lp find dlp at=1.2u
let dln = v(topln) - v(vref)
meas tran e_ln find dln at=1.2u
meas tran vln_max max v(topln) from=3.2u to=8.7u
let gain = (v_s1 - v_480)/(512*lsbv)
let step = gain*lsbv
let release_gap_ns = (t_drv - t_off)*1e9
let bridge_error_lsb = (v_s1 - v_s0)/step
let lsb_leak_lsb = abs(v_end - v_960)/step
let reset_error_mv = 1e3*max(max(abs(e_mp), abs(e_mn)), max(abs(e_lp), abs(e_ln)))
let dl = v(toplp) - v(topln)
meas tran vl_0 find dl at=8.705u
meas tran vl_1 find dl at=8.85u
meas tran vlp_start find v(toplp) at=8.94u
meas tran vln_start find v(topln) at=8.94u
meas tran r_lp find dlp at=9.575u
meas tran r_ln find dln at=9.575u
meas tran r_mp find dmp at=9.575u
meas tran r_mn find dmn at=9.575u
let lsb_side_step_mv = 1e3*(vl_1 - vl_0)
let lsb_residue_lsb = 1e3*(abs(r_lp) + abs(r_ln))/lsb_side_step_mv
let msb_residue_lsb = (abs(r_mp) + abs(r_mn))/step
let reset_residue_lsb = max(lsb_residue_lsb, msb_residue_lsb)
echo "array_gain = $&gain"
echo "release_gap_ns = $&release_gap_ns"
echo "bridge_error_lsb = $&bridge_error_lsb"
echo "lsb_leak_lsb = $&lsb_leak_lsb"
echo "reset_error_mv = $&reset_error_mv"
echo "lsb_node_peak_v = $&vln_max"
echo "lsb_side_step_mv = $&lsb_side_step_mv"
echo "reset_start_p_v = $&vlp_start"
echo "reset_start_n_v = $&vln_start"
echo "lsb_residue_lsb = $&lsb_residue_lsb"
echo "msb_residue_lsb = $&msb_residue_lsb"
echo "reset_residue_lsb = $&reset_residue_lsb"
.endc
.end
