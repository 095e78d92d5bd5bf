* Double-tail dynamic comparator

.subckt comparator inp inn clk en outp outn vdda vssa

* Input inverters
XMclk_p clk_bar clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMclk_n clk_bar clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMen_p en_bar en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMen_n en_bar en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMen_buf_p en_buf en_bar vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMen_buf_n en_buf en_bar vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Strobe delay
* The ci-cell gates fall with clk and must be off 2 ns before the strobe, so
* the strobe waits for this RC and starts 3.4 ns (ff_hot) to 6.3 ns (ss_cold)
* after the falling edge.
XRdelay clk_bar clk_slow vssa sky130_fd_pr__res_high_po w=0.35 l=450 ; 450 kOhm with its own poly capacitance
XMslow_p late_bar clk_slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the slow edge
XMslow_n late_bar clk_slow vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the slow edge
XMlate_p late late_bar vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMlate_n late late_bar vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Strobe gate
* clk_bar is taken undelayed as well, so the strobe ends at the rising edge
* before en can change.
XMgate_p1 strobe_bar clk_bar vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMgate_p2 strobe_bar late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMgate_p3 strobe_bar en_buf vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMgate_n1 strobe_bar clk_bar gate_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stack of three
XMgate_n2 gate_stack1 late gate_stack2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stack of three
XMgate_n3 gate_stack2 en_buf vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stack of three
XMstrobe_p strobe strobe_bar vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the tail gate
XMstrobe_n strobe strobe_bar vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* First stage
* Input-referred offset sigma at tt, by group: pair 1.40 mV, latch PMOS 0.67 mV,
* reset devices 0.51 mV, the rest under 0.03 mV (1.63 mV in all).
XMtail1 tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 16 uA, pair in moderate inversion
XMin_p di_p inp tail vssa sky130_fd_pr__nfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; offset sigma 1.4 mV
XMin_n di_n inn tail vssa sky130_fd_pr__nfet_01v8 w=16 l=0.8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; offset sigma 1.4 mV
XMpre_p di_p strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMpre_n di_n strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XCint_p di_p vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, sets the noise with the pair and reset gates
XCint_n di_n vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, sets the noise with the pair and reset gates

* Neutralisation
* As the integration nodes part, the pair's gate-drain capacitance pulls the
* floating top plates together by about a quarter of their difference before the
* latch fires. A capacitor from each input to the opposite integration node
* couples the same step into the other plate, so this kick stays common-mode. It
* is a little larger than the pair's overlap because it also takes out the
* input-dependent part of the tail's step at the start of the strobe.
XCneut_p inp di_n sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.1 fF, matched by simulation
XCneut_n inn di_p sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.1 fF, matched by simulation

* Second stage
* The latch nodes carry 53 fF each and the NMOS pair is degenerated, so the
* regeneration time constant stays between about 0.5 ns (ff_hot) and 1.5 ns
* (ss_cold). The converter's transient takes 1 ns to 2 ns steps through the
* decision, and a latch much faster than half a step can leave such a step with
* its sign reversed.
XMtail2 latch_tail strobe_bar vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, small drop
XMlatch_pp latch_p latch_n latch_tail vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1.2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; long, for offset; charges the latch nodes at ss_cold
XMlatch_pn latch_n latch_p latch_tail vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1.2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; long, for offset; charges the latch nodes at ss_cold
XMlatch_np latch_p latch_n source_p vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; turns on early at ss_cold
XMlatch_nn latch_n latch_p source_n vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; turns on early at ss_cold
XRsource_p source_p vssa vssa sky130_fd_pr__res_high_po w=0.35 l=28 ; 26 kOhm, caps the latch gain at ff_hot
XRsource_n source_n vssa vssa sky130_fd_pr__res_high_po w=0.35 l=28 ; 26 kOhm, caps the latch gain at ff_hot
XMreset_p latch_p di_p vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.6 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; releases near 0.7 V, pair still saturated
XMreset_n latch_n di_n vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.6 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; releases near 0.7 V, pair still saturated

* Latch capacitors
* The N side is 0.4 % larger, so exactly equal inputs resolve to outp high
* within the usual decision time instead of hanging on simulator noise. This
* costs about 20 uV of systematic offset.
XClatch_p latch_p vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 53 fF, latch time constant
XClatch_n latch_n vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5.02 ; 53 fF, latch time constant

* Output latch
* Both latch nodes are low in reset, which the NAND latch ignores. The
* inverters keep its state-dependent load off the latch nodes. The set and
* clear devices sit at the ground end of the NMOS stacks. At the output end,
* their rising edge in reset joined the held high output to a stack node left
* below ground, and at ss, 85 C and 1.62 V under the converter's 50 ns step
* limit that dip flipped the latch.
XMset_p set_bar latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMset_n set_bar latch_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMclear_p clear_bar latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMclear_n clear_bar latch_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMoutp_p1 outp set_bar vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMoutp_p2 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMoutp_n1 outp outn outp_stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, feedback at the output
XMoutp_n2 outp_stack set_bar vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, set at ground
XMoutn_p1 outn clear_bar vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMoutn_p2 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMoutn_n1 outn outp outn_stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, feedback at the output
XMoutn_n2 outn_stack clear_bar vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clear at ground

* Wiring
Cw_clk_bar clk_bar vssa 1f ; estimated wire load
Cw_strobe strobe vssa 2f ; estimated wire load
Cw_strobe_bar strobe_bar vssa 1f ; estimated wire load
Cw_tail tail vssa 1f ; estimated wire load
Cw_di_p di_p vssa 2f ; estimated wire load
Cw_di_n di_n vssa 2f ; estimated wire load
Cw_latch_p latch_p vssa 1f ; estimated wire load
Cw_latch_n latch_n vssa 1f ; estimated wire load
Cw_latch_tail latch_tail vssa 1f ; estimated wire load
Cw_outp outp vssa 3f ; estimated wire load
Cw_outn outn vssa 3f ; estimated wire load

.ends comparator
