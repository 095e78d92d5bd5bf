* DANSAR bridge capacitors, P and N sides
.subckt bridge topmp toplp topmn topln

* Cb = (32 Cu + CpL) / 31 makes the LSB half weigh one unit. The side is set from the
* plate capacitance of the extracted layout (CpL about 5 fF at tt, 2.2 fF of it from the
* LSB-side reset's switched well and lift devices). A 5 nm step of the side moves the LSB
* half by about 0.15 LSB, and the trim turns that into up to 4 LSB of gain error.
* Top plates face the LSB side, which keeps the bottom-plate parasitic off that node.
XCbp toplp topmp sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2.03 $ 9.50 fF
XCbn topln topmn sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2.03 $ 9.50 fF
.ends bridge
