* DANSAR bridge capacitors, P and N sides
.subckt bridge topmp toplp topmn topln

* Cb = Cu (32 Cu + CpL) / (31 Cu + CpL) with Cu = 9.245 fF and CpL = 3.1 fF of
* non-MIM capacitance on the LSB-side node, so the LSB half weighs one unit.
* Top plates face the LSB side, which keeps the bottom-plate parasitic off that node.
XCbp toplp topmp sky130_fd_pr__cap_mim_m3_1 w=2.046 l=2.046 $ 9.64 fF
XCbn topln topmn sky130_fd_pr__cap_mim_m3_1 w=2.046 l=2.046 $ 9.64 fF
.ends bridge
