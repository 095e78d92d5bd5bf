* cdac with one unit of bit 9 left out
.subckt cdac topm topl bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
XC10_0 topm bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC9_0 topm bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cdac
.subckt bridge topmp toplp topmn topln
XCbp toplp topmp sky130_fd_pr__cap_mim_m3_1 w=2.025 l=2.025
XCbn topln topmn sky130_fd_pr__cap_mim_m3_1 w=2.025 l=2.025
.ends bridge
