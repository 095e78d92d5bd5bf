* DANSAR capacitor DAC, one side: 5-bit MSB half, 5-bit LSB half and redundant unit
.subckt cdac topm topl bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en vref vdda vssa

* MSB half
* One instance per unit, because copies made with m share one mismatch draw.
* 2 um x 2 um units give 9.25 fF with 0.22 % sigma.
XC10_0 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 9, 16 units
XC10_1 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_2 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_3 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_4 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_5 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_6 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_7 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_8 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_9 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_10 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_11 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_12 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_13 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_14 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC10_15 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC9_0 topm bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 8, 8 units
XC9_1 topm bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC9_2 topm bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC9_3 topm bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC9_4 topm bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC9_5 topm bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC9_6 topm bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC9_7 topm bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC8_0 topm bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 7, 4 units
XC8_1 topm bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC8_2 topm bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC8_3 topm bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_0 topm bp7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 6, 2 units
XC7_1 topm bp7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_0 topm bp6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 5, 1 units

* LSB half and redundant unit
XC5_0 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 4, 16 units
XC5_1 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_2 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_3 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_4 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_5 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_6 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_7 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_8 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_9 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_10 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_11 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_12 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_13 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_14 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_15 topl bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_0 topl bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 3, 8 units
XC4_1 topl bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_2 topl bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_3 topl bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_4 topl bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_5 topl bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_6 topl bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_7 topl bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_0 topl bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 2, 4 units
XC3_1 topl bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_2 topl bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_3 topl bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_0 topl bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 1, 2 units
XC2_1 topl bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1_0 topl bp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bit 0, 1 units
XC0_0 topl bp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ redundant unit

* enable input
XMen_n enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum
XMen_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ balanced edges
XMei_n eni enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ drives 11 NAND gates
XMei_p eni enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ drives 11 NAND gates

* vref decoupling
* The comparator's kick returns through the high bottom plates to vref, which comes
* from outside through about 1 kOhm, so each side holds vref on its own capacitor.
XCref vref vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF

* bottom-plate drivers
* The NAND and NOR gates are the input gates of each data line.
* A driver is off (both devices) until en, so the sampler alone drives the plates while
* tracking. Pull-ups are low-threshold PMOS with wells on vref: a standard PMOS at
* vsg = 1.0 V cannot slew a 16-unit plate at ss_cold.
* Every driver has the same on-resistance per unit of capacitance: W/L of 1.43 a unit
* up and 0.42 a unit down, which gives the pull-downs the pull-ups' resistance at tt.
* The comparator's common-mode kick on the top plates then moves both sides alike
* whatever the code, where a stiffer side turned it into a differential step.
* bit 9
XMa10_n1 pu10 eni pa10 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa10_n2 pa10 d10 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa10_p1 pu10 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa10_p2 pu10 d10 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo10_p1 po10 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo10_p2 pd10 d10 po10 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo10_n1 pd10 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo10_n2 pd10 d10 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu10 bp10 pu10 vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1 $ 16 units
XMdd10 bp10 pd10 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ 16 units
* bit 8
XMa9_n1 pu9 eni pa9 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa9_n2 pa9 d9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa9_p1 pu9 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa9_p2 pu9 d9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo9_p1 po9 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo9_p2 pd9 d9 po9 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo9_n1 pd9 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo9_n2 pd9 d9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu9 bp9 pu9 vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 8 units
XMdd9 bp9 pd9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ 8 units
* bit 7
XMa8_n1 pu8 eni pa8 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa8_n2 pa8 d8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa8_p1 pu8 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa8_p2 pu8 d8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo8_p1 po8 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo8_p2 pd8 d8 po8 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo8_n1 pd8 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo8_n2 pd8 d8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu8 bp8 pu8 vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 4 units
XMdd8 bp8 pd8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 4 units
* bit 6
XMa7_n1 pu7 eni pa7 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa7_n2 pa7 d7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa7_p1 pu7 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa7_p2 pu7 d7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo7_p1 po7 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo7_p2 pd7 d7 po7 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo7_n1 pd7 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo7_n2 pd7 d7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu7 bp7 pu7 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2 units
XMdd7 bp7 pd7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 2 units
* bit 5
XMa6_n1 pu6 eni pa6 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa6_n2 pa6 d6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa6_p1 pu6 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa6_p2 pu6 d6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo6_p1 po6 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo6_p2 pd6 d6 po6 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo6_n1 pd6 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo6_n2 pd6 d6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu6 bp6 pu6 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 1 unit
XMdd6 bp6 pd6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 1 unit
* bit 4
XMa5_n1 pu5 eni pa5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa5_n2 pa5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa5_p1 pu5 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa5_p2 pu5 d5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo5_p1 po5 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo5_p2 pd5 d5 po5 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo5_n1 pd5 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo5_n2 pd5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu5 bp5 pu5 vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1 $ 16 units
XMdd5 bp5 pd5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ 16 units
* bit 3
XMa4_n1 pu4 eni pa4 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa4_n2 pa4 d4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa4_p1 pu4 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa4_p2 pu4 d4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo4_p1 po4 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo4_p2 pd4 d4 po4 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo4_n1 pd4 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo4_n2 pd4 d4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu4 bp4 pu4 vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 8 units
XMdd4 bp4 pd4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ 8 units
* bit 2
XMa3_n1 pu3 eni pa3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa3_n2 pa3 d3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa3_p1 pu3 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa3_p2 pu3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo3_p1 po3 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo3_p2 pd3 d3 po3 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo3_n1 pd3 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo3_n2 pd3 d3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu3 bp3 pu3 vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 4 units
XMdd3 bp3 pd3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 4 units
* bit 1
XMa2_n1 pu2 eni pa2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa2_n2 pa2 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa2_p1 pu2 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa2_p2 pu2 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo2_p1 po2 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo2_p2 pd2 d2 po2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo2_n1 pd2 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo2_n2 pd2 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu2 bp2 pu2 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2 units
XMdd2 bp2 pd2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 2 units
* bit 0
XMa1_n1 pu1 eni pa1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa1_n2 pa1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa1_p1 pu1 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa1_p2 pu1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo1_p1 po1 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo1_p2 pd1 d1 po1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo1_n1 pd1 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo1_n2 pd1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu1 bp1 pu1 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 1 unit
XMdd1 bp1 pd1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 1 unit
* redundant unit
XMa0_n1 pu0 eni pa0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa0_n2 pa0 d0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND stack
XMa0_p1 pu0 eni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMa0_p2 pu0 d0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ NAND pull-up
XMo0_p1 po0 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo0_p2 pd0 d0 po0 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ NOR stack
XMo0_n1 pd0 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMo0_n2 pd0 d0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ NOR pull-down
XMdu0 bp0 pu0 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 1 unit
XMdd0 bp0 pd0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ 1 unit

* estimated wire loads
Cw_topm topm vssa 3f
Cw_topl topl vssa 1f
Cw_eni eni vssa 4f
Cw_enb enb vssa 4f
Cw_bp10 bp10 vssa 2f
Cw_bp9 bp9 vssa 2f
Cw_bp8 bp8 vssa 1f
Cw_bp7 bp7 vssa 1f
Cw_bp6 bp6 vssa 1f
Cw_bp5 bp5 vssa 2f
Cw_bp4 bp4 vssa 2f
Cw_bp3 bp3 vssa 1f
Cw_bp2 bp2 vssa 1f
Cw_bp1 bp1 vssa 1f
Cw_bp0 bp0 vssa 1f
.ends cdac
