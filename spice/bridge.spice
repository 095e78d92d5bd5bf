* DANSAR bridge capacitors, P and N sides
.subckt bridge topmp toplp topmn topln

* Cb = (32 Cu + CpL) / 31 makes the LSB half weigh one unit. The MIM part is that less the
* wiring coupling Cx between the two plates. On the extracted layout at tt Cu is 9.25 fF,
* CpL 5.0 fF (2.2 fF of it from the LSB-side reset's switched well and lift devices) and
* Cx 0.19 fF, which gives 9.51 fF. A 5 nm step of the side moves the LSB half by about
* 0.15 LSB, and the trim turns that into up to 4 LSB of gain error.
* Top plates face the LSB side, which keeps the bottom-plate parasitic off that node.
XCbp toplp topmp sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2.03 $ 9.50 fF
XCbn topln topmn sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2.03 $ 9.50 fF
.ends bridge
