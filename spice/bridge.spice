* DANSAR bridge capacitors, P and N sides
.subckt bridge topmp toplp topmn topln

* Cb = (32 Cu + CpL) / 31 makes the LSB half weigh one unit. The side is set on the
* extracted layout, whose plate fringe and LSB-side wiring add to CpL.
* Top plates face the LSB side, which keeps the bottom-plate parasitic off that node.
XCbp toplp topmp sky130_fd_pr__cap_mim_m3_1 w=2.025 l=2.025 $ 9.46 fF
XCbn topln topmn sky130_fd_pr__cap_mim_m3_1 w=2.025 l=2.025 $ 9.46 fF
.ends bridge
