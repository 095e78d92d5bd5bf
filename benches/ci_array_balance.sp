DANSAR ci-cell array: P and N packets of 15 counts with ideal group switches

* supply and bias, settled long before the firings at 20 us
Vsupply vdda_src 0 pwl(0 0 1u {vdd})
Rsupply vdda_src vdda 10
Xbias vb vdda 0 ci_bias

Xarray topp topn pgate0 pnode0 pgate1 pnode1 pgate2 pnode2 pgate3 pnode3 pgate4 pnode4 phalf_gate phalf_node
+ phalf_middle phalf_stack ngate0 nnode0 ngate1 nnode1 ngate2 nnode2 ngate3 nnode3 ngate4 nnode4 nhalf_gate
+ nhalf_node nhalf_middle nhalf_stack 0 ci_array

* top plates, reset to vref until the firing and floating after it
XCtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Vref ref 0 {vref}
Vreset reset 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
Sresetp ref topp reset 0 switch
Sresetn ref topn reset 0 switch
.model switch sw vt={vdd/2} vh=0.05 ron=1k roff=1e13

* known charge into both plates, to read their capacitance
Icalp 0 topp pulse(0 100n 20.1u 1n 1n 99n 1)
Icaln 0 topn pulse(0 100n 20.1u 1n 1n 99n 1)

* one CDAC unit capacitor charged by 1 V, for the LSB charge at this corner
Vunit unit 0 pwl(0 0 20u 0 20.001u 1)
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Groups 0 to 3 of one side fire together: the nodes leave vdda and go to ground, the
* gates rise to vb 2 ns later and stay there for 280 ns, and the nodes float 5 ns after
* that. Holding the nodes while the gates rise sends the gate coupling to ground and
* not into the packet. P fires first, then N.
Vprecharge_p prep 0 pwl(0 {vdd} 20.5u {vdd} 20.501u 0 20.8u 0 20.801u {vdd})
Vdischarge_p disp 0 pwl(0 0 20.502u 0 20.503u {vdd} 20.51u {vdd} 20.511u 0)
Vselect_p selp 0 pwl(0 0 20.504u 0 20.505u {vdd} 20.79u {vdd} 20.791u 0)
Vprecharge_n pren 0 pwl(0 {vdd} 21.5u {vdd} 21.501u 0 21.8u 0 21.801u {vdd})
Vdischarge_n disn 0 pwl(0 0 21.502u 0 21.503u {vdd} 21.51u {vdd} 21.511u 0)
Vselect_n seln 0 pwl(0 0 21.504u 0 21.505u {vdd} 21.79u {vdd} 21.791u 0)
Vselect_b_p selp_b 0 pwl(0 {vdd} 20.504u {vdd} 20.505u 0 20.79u 0 20.791u {vdd})
Vselect_b_n seln_b 0 pwl(0 {vdd} 21.504u {vdd} 21.505u 0 21.79u 0 21.791u {vdd})

.subckt group gate node precharge discharge select select_b vb vdda
Sprecharge vdda node precharge 0 switch
Sdischarge node 0 discharge 0 switch
Spass vb gate select 0 switch
Sground gate 0 select_b 0 switch
.ends group

Xp0 pgate0 pnode0 prep disp selp selp_b vb vdda group
Xp1 pgate1 pnode1 prep disp selp selp_b vb vdda group
Xp2 pgate2 pnode2 prep disp selp selp_b vb vdda group
Xp3 pgate3 pnode3 prep disp selp selp_b vb vdda group
Xn0 ngate0 nnode0 pren disn seln seln_b vb vdda group
Xn1 ngate1 nnode1 pren disn seln seln_b vb vdda group
Xn2 ngate2 nnode2 pren disn seln seln_b vb vdda group
Xn3 ngate3 nnode3 pren disn seln seln_b vb vdda group

* idle groups: gates at ground, nodes at vdda
Rpgate4 pgate4 0 1k
Rngate4 ngate4 0 1k
Rphalf_gate phalf_gate 0 1k
Rnhalf_gate nhalf_gate 0 1k
Rpnode4 pnode4 vdda 1k
Rnnode4 nnode4 vdda 1k
Rphalf_node phalf_node vdda 1k
Rnhalf_node nhalf_node vdda 1k
Rphalf_middle phalf_middle vdda 1k
Rnhalf_middle nhalf_middle vdda 1k
Rphalf_stack phalf_stack vdda 1k
Rnhalf_stack nhalf_stack vdda 1k

.option num_threads=1 method=gear reltol=1e-5
.save v(topp) v(topn) v(vb) i(vunit)
.csparam lsb_volts = {2*vref/1024}

.control
tran 0.5n 22u
meas tran cal_p0 find v(topp) at=20.09u
meas tran cal_p1 find v(topp) at=20.25u
meas tran cal_n0 find v(topn) at=20.09u
meas tran cal_n1 find v(topn) at=20.25u
meas tran before_p find v(topp) at=20.45u
meas tran after_p find v(topp) at=20.85u
meas tran before_n find v(topn) at=21.45u
meas tran after_n find v(topn) at=21.85u
meas tran vb_fire find v(vb) at=20.6u
meas tran qunit integ i(vunit) from=19.99u to=20.1u

* charges in fC, and the LSB as 32 units times the LSB voltage
let ctop_p = 10f / (cal_p1 - cal_p0)
let ctop_n = 10f / (cal_n1 - cal_n0)
let lsb_fc = 32 * abs(qunit) * lsb_volts * 1e15
let packet_p_lsb = (before_p - after_p) * ctop_p * 1e15 / lsb_fc / 15
let packet_n_lsb = (before_n - after_n) * ctop_n * 1e15 / lsb_fc / 15
let packet_pn_gap_lsb = 15 * abs(packet_p_lsb - packet_n_lsb)
echo "packet_p_lsb = $&packet_p_lsb"
echo "packet_n_lsb = $&packet_n_lsb"
echo "packet_pn_gap_lsb = $&packet_pn_gap_lsb"
echo "vb_fire = $&vb_fire"
.endc
.end
