* DANSAR bottom-plate sampler with top-plate reset and release timing
.subckt sampler vinp vinn sample track topmp toplp topmn topln
+ bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ released vref vdda vssa

* input inverters
XMsin_n sampleb sample vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum
XMsin_p sampleb sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ balanced edges
XMtin_n trackb track vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum
XMtin_p trackb track vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ balanced edges

* top-plate switch gate
* The gate is low while sampling. It turns off first, ahead of the input gates,
* so the sampled charge does not depend on the input switches.
XMtg_n topg sampleb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum
XMtg_p topg sampleb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ fast turn-off of the switches
XMsb2_n sampleb2 sampleb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum
XMsb2_p sampleb2 sampleb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ balanced edges

* top-plate reset switches to vref
* Low-threshold PMOS with wells on vdda: at ss_cold a standard PMOS at vsg = 1.0 V
* does not reset the plates, and an NMOS at vgs = 0.62 V is off.
XMrmp topmp topg vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ small charge injection, resets 310 fF in tens of ns
XMrmn topmn topg vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ matched to the P side

* LSB-side reset switches
* The LSB-side plates swing from about 0.05 V to 1.95 V, above vdda at low supply. In
* hold each switch takes its well and its off-state gate from vmax, which sits at vdda
* and is lifted by its own plate when the plate rises above vdda. After a fast plate step
* the lift lags by under 0.1 V at ss_cold.
* The switch is a standard-threshold PMOS, which leaks about a thousand times less at
* vsg = 0 than the low-threshold one. From vref at vsg = 1.0 V it only conducts at
* ss_cold with no body effect, so its well (blp, bln) is a node of its own: vmax in hold, and
* pulled toward vref while sampling once the plate is a threshold below it.
XMrlp toplp glp vref blp sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ resets a plate at 0.1 V in one sampling cycle at ss_cold
XMrln topln gln vref bln sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched to the P side

* switch wells
* The well joins vmax on the falling edge of sample, while the switch is still on, so
* its step couples into vref and not into the plate. It leaves vmax only after sd3
* rises, once the gate has fallen, because the falling gate would pull a floating well
* below vref.
XMbhp blp sample vwlp vwlp sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ well to vmax in hold
XMbdp blp sd3 vwlp vwlp sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ and early in sampling
XMbyp xlp glp blp blp sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ cuts the pull-down in hold
XMbbp vref toplp xlp blp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ pull-down, on while the plate is below the well
XMbhn bln sample vwln vwln sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMbdn bln sd3 vwln vwln sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMbyn xln gln bln bln sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMbbn vref topln xln bln sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* vmax
* XMsq holds vmax at vdda in hold while the plate is below vdda. Without it vmax is left
* floating after it has charged the switch gate and well at the end of sampling (1.1 V at
* ss_cold), and a plate that then rises forward-biases the well by up to 0.5 V.
XMsp1 vwlp glp vdda vwlp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ vmax to vdda while sampling
XMsqp vwlp toplp vdda vwlp sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ vmax to vdda in hold, plate below vdda
XMsp2 vwlp vdda toplp vwlp sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ lifts vmax with the plate; 0.15 um leaked nA at vsg = 0
XMsn1 vwln gln vdda vwln sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMsqn vwln topln vdda vwln sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMsn2 vwln vdda topln vwln sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMglp_p glp sampleb2 vwlp vwlp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ off level is vmax
XMglp_n glp sampleb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ long: its off current drains vmax
XMgln_p gln sampleb2 vwln vwln sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ off level is vmax
XMgln_n gln sampleb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ long: its off current drains vmax

* input gate timing
* tgon = track and (sample delayed). The delay holds the input gates on for a few ns
* after the top plates open.
XMd1_n sd1 sampleb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak pull-down sets the delay
XMd1_p sd1 sampleb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ fast on the rising side
XCd1 sd1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF delay load
XMd2_n sd2 sd1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ restores the edge
XMd2_p sd2 sd1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ restores the edge
XMd3_n sd3 sd2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum
XMd3_p sd3 sd2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ balanced edges
XMna1 tgonb sd3 nx1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ series stack, doubled
XMna2 nx1 trackbuf vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ series stack, doubled
XMnp1 tgonb sd3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ parallel pull-up
XMnp2 tgonb trackbuf vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ parallel pull-up
XMtb_n trackbuf trackb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum
XMtb_p trackbuf trackb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ balanced edges
* gate drivers for the 22 transmission gates
XMgo_n tgon tgonb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives 22 NMOS gates
XMgo_p tgon tgonb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives 22 NMOS gates
XMgb_n tgonbd tgon vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives 22 PMOS gates
XMgb_p tgonbd tgon vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives 22 PMOS gates

* release
* released rises a delay after the input gates are off, and the DAC drivers and
* the ci activation window wait for it.
XMr1_n rd1 tgon vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ fast on the falling side
XMr1_p rd1 tgon vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak pull-up sets the delay
XCr1 rd1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF delay load
XMr2_n rd2 rd1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ restores the edge
XMr2_p rd2 rd1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ restores the edge
XMr3_n released rd2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ drives 22 driver enables and the ci window
XMr3_p released rd2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ drives 22 driver enables and the ci window

* input transmission gates, P side
* Sized by capacitor so that every bottom plate tracks with the same time constant,
* R C under 1 ns for 16 units at ss_cold. Low-threshold devices cover 0 to 1 V at 1.62 V.
XTp10n vinp tgon bpp10 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 16 units
XTp10p vinp tgonbd bpp10 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 16 units, conducts near 1 V
XTp9n vinp tgon bpp9 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 8 units
XTp9p vinp tgonbd bpp9 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 8 units
XTp8n vinp tgon bpp8 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 4 units
XTp8p vinp tgonbd bpp8 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 4 units
XTp7n vinp tgon bpp7 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 2 units
XTp7p vinp tgonbd bpp7 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2 units
XTp6n vinp tgon bpp6 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 1 unit, minimum width
XTp6p vinp tgonbd bpp6 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 1 unit
XTp5n vinp tgon bpp5 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 16 units, LSB half
XTp5p vinp tgonbd bpp5 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 16 units, LSB half
XTp4n vinp tgon bpp4 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 8 units
XTp4p vinp tgonbd bpp4 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 8 units
XTp3n vinp tgon bpp3 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 4 units
XTp3p vinp tgonbd bpp3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 4 units
XTp2n vinp tgon bpp2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 2 units
XTp2p vinp tgonbd bpp2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2 units
XTp1n vinp tgon bpp1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 1 unit
XTp1p vinp tgonbd bpp1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 1 unit
XTp0n vinp tgon bpp0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ redundant unit
XTp0p vinp tgonbd bpp0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ redundant unit

* input transmission gates, N side
XTn10n vinn tgon bpn10 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 16 units
XTn10p vinn tgonbd bpn10 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 16 units, conducts near 1 V
XTn9n vinn tgon bpn9 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 8 units
XTn9p vinn tgonbd bpn9 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 8 units
XTn8n vinn tgon bpn8 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 4 units
XTn8p vinn tgonbd bpn8 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 4 units
XTn7n vinn tgon bpn7 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 2 units
XTn7p vinn tgonbd bpn7 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2 units
XTn6n vinn tgon bpn6 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 1 unit, minimum width
XTn6p vinn tgonbd bpn6 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 1 unit
XTn5n vinn tgon bpn5 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 16 units, LSB half
XTn5p vinn tgonbd bpn5 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 16 units, LSB half
XTn4n vinn tgon bpn4 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 8 units
XTn4p vinn tgonbd bpn4 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 8 units
XTn3n vinn tgon bpn3 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 4 units
XTn3p vinn tgonbd bpn3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 4 units
XTn2n vinn tgon bpn2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 2 units
XTn2p vinn tgonbd bpn2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2 units
XTn1n vinn tgon bpn1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 1 unit
XTn1p vinn tgonbd bpn1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 1 unit
XTn0n vinn tgon bpn0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ redundant unit
XTn0p vinn tgonbd bpn0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ redundant unit

* estimated wire loads
Cw_topmp topmp vssa 2f
Cw_topmn topmn vssa 2f
Cw_toplp toplp vssa 1f
Cw_topln topln vssa 1f
Cw_tgon tgon vssa 5f
Cw_tgonbd tgonbd vssa 5f
Cw_released released vssa 5f
Cw_topg topg vssa 2f
.ends sampler
