DANSAR top-plate capacitance matrix, for the model

* The bench adds the kit and the cells. The array sits as it does between decisions:
* top plates open, every bottom plate driven low, the comparator reset, no cell fired.
* An AC current into one plate at a time gives the impedance matrix of the four plates.

Vsupply vdda_src 0 {vdd}
Rsupply vdda_src vdda 1
Vdigital vddd 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Vinp vinp 0 0.5
Vinn vinn 0 0.5
Vlow low 0 0
Vhigh high 0 {vdd}

xsampler vinp vinn low low topmp toplp topmn topln
+ bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ released vref vdda 0 sampler
xcdacp topmp toplp bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ low low low low low low low low low low low released vref vdda 0 cdac
xcdacn topmn topln bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ low low low low low low low low low low low released vref vdda 0 cdac
xbridge topmp toplp topmn topln bridge
xcidac topmp topmn low low low low low low low low low low low low
+ high released vb vdda 0 ci_dac
* bias started by nodeset, as in model_packet.sp
Xbias vb vdda 0 ci_bias
.nodeset v(xbias.pgate)={vdd-0.93} v(xbias.ngate)=0.58 v(xbias.replica)=0.33 v(vb)=0.33
.nodeset v(xbias.degen)={vdd-0.05} v(xbias.shift)=0.85 v(xbias.mirror_drain)=0.3
.nodeset v(xbias.gs_gate)=0.5 v(xbias.gs_drain)={vdd-0.5}
xcomp topmn topmp high high outp outn vdda 0 comparator

* The open plates float, so large resistors give them vref for the operating point.
* Their conductance is in the real part of the admittance and leaves the capacitance alone.
Rholdmp topmp vref 100meg
Rholdlp toplp vref 100meg
Rholdmn topmn vref 100meg
Rholdln topln vref 100meg

Iac0 0 topmp dc 0 ac 0
Iac1 0 toplp dc 0 ac 0
Iac2 0 topmn dc 0 ac 0
Iac3 0 topln dc 0 ac 0

* this corner's unit capacitor
Vunit unit 0 dc 0 ac 1
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.option num_threads=1

.control
op
let vb_v = v(vb)
let top_v = v(topmp)
echo "vb_v = $&vb_v"
echo "plate_dc_v = $&top_v"
alter @iac0[acmag] = 1
ac lin 1 1meg 1meg
let unit_ff = -imag(i(vunit)) / (2 * pi * 1meg) * 1e15
echo "unit_ff = $&unit_ff"
let z00r = real(v(topmp))
let z00i = imag(v(topmp))
let z10r = real(v(toplp))
let z10i = imag(v(toplp))
let z20r = real(v(topmn))
let z20i = imag(v(topmn))
let z30r = real(v(topln))
let z30i = imag(v(topln))
echo "z_0_0 = $&z00r $&z00i"
echo "z_1_0 = $&z10r $&z10i"
echo "z_2_0 = $&z20r $&z20i"
echo "z_3_0 = $&z30r $&z30i"
alter @iac0[acmag] = 0
alter @iac1[acmag] = 1
ac lin 1 1meg 1meg
let z01r = real(v(topmp))
let z01i = imag(v(topmp))
let z11r = real(v(toplp))
let z11i = imag(v(toplp))
let z21r = real(v(topmn))
let z21i = imag(v(topmn))
let z31r = real(v(topln))
let z31i = imag(v(topln))
echo "z_0_1 = $&z01r $&z01i"
echo "z_1_1 = $&z11r $&z11i"
echo "z_2_1 = $&z21r $&z21i"
echo "z_3_1 = $&z31r $&z31i"
alter @iac1[acmag] = 0
alter @iac2[acmag] = 1
ac lin 1 1meg 1meg
let z02r = real(v(topmp))
let z02i = imag(v(topmp))
let z12r = real(v(toplp))
let z12i = imag(v(toplp))
let z22r = real(v(topmn))
let z22i = imag(v(topmn))
let z32r = real(v(topln))
let z32i = imag(v(topln))
echo "z_0_2 = $&z02r $&z02i"
echo "z_1_2 = $&z12r $&z12i"
echo "z_2_2 = $&z22r $&z22i"
echo "z_3_2 = $&z32r $&z32i"
alter @iac2[acmag] = 0
alter @iac3[acmag] = 1
ac lin 1 1meg 1meg
let z03r = real(v(topmp))
let z03i = imag(v(topmp))
let z13r = real(v(toplp))
let z13i = imag(v(toplp))
let z23r = real(v(topmn))
let z23i = imag(v(topmn))
let z33r = real(v(topln))
let z33i = imag(v(topln))
echo "z_0_3 = $&z03r $&z03i"
echo "z_1_3 = $&z13r $&z13i"
echo "z_2_3 = $&z23r $&z23i"
echo "z_3_3 = $&z33r $&z33i"
.endc
.end
