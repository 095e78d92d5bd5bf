* Drawn ci-cell array, both banks, unit cells only

.subckt ci_cell drain gate source plate bottom vssa
Xinject drain gate source vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCnode plate bottom sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends ci_cell

.subckt ci_array topp topn pgate0 pnode0 pgate1 pnode1 pgate2 pnode2 pgate3 pnode3 pgate4 pnode4 phalf_gate phalf_node phalf_middle phalf_stack ngate0
+ nnode0 ngate1 nnode1 ngate2 nnode2 ngate3 nnode3 ngate4 nnode4 nhalf_gate nhalf_node nhalf_middle nhalf_stack vssa

* P side, group of 1
Xpgroup0_unit0 topp pgate0 pnode0 pnode0 vssa vssa ci_cell

* P side, group of 2
Xpgroup1_unit0 topp pgate1 pnode1 pnode1 vssa vssa ci_cell
Xpgroup1_unit1 topp pgate1 pnode1 pnode1 vssa vssa ci_cell

* P side, group of 4
Xpgroup2_unit0 topp pgate2 pnode2 pnode2 vssa vssa ci_cell
Xpgroup2_unit1 topp pgate2 pnode2 pnode2 vssa vssa ci_cell
Xpgroup2_unit2 topp pgate2 pnode2 pnode2 vssa vssa ci_cell
Xpgroup2_unit3 topp pgate2 pnode2 pnode2 vssa vssa ci_cell

* P side, group of 8
Xpgroup3_unit0 topp pgate3 pnode3 pnode3 vssa vssa ci_cell
Xpgroup3_unit1 topp pgate3 pnode3 pnode3 vssa vssa ci_cell
Xpgroup3_unit2 topp pgate3 pnode3 pnode3 vssa vssa ci_cell
Xpgroup3_unit3 topp pgate3 pnode3 pnode3 vssa vssa ci_cell
Xpgroup3_unit4 topp pgate3 pnode3 pnode3 vssa vssa ci_cell
Xpgroup3_unit5 topp pgate3 pnode3 pnode3 vssa vssa ci_cell
Xpgroup3_unit6 topp pgate3 pnode3 pnode3 vssa vssa ci_cell
Xpgroup3_unit7 topp pgate3 pnode3 pnode3 vssa vssa ci_cell

* P side, group of 16
Xpgroup4_unit0 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit1 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit2 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit3 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit4 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit5 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit6 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit7 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit8 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit9 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit10 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit11 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit12 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit13 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit14 topp pgate4 pnode4 pnode4 vssa vssa ci_cell
Xpgroup4_unit15 topp pgate4 pnode4 pnode4 vssa vssa ci_cell

* P side, half cell
* Two stacked units with their capacitors in series give half the current into half
* the capacitance. The stack and series nodes are cleared through their own ports.
Xphalf_upper topp phalf_gate phalf_stack phalf_node phalf_middle vssa ci_cell
Xphalf_lower phalf_stack phalf_gate phalf_node phalf_middle vssa vssa ci_cell

* N side, group of 1
Xngroup0_unit0 topn ngate0 nnode0 nnode0 vssa vssa ci_cell

* N side, group of 2
Xngroup1_unit0 topn ngate1 nnode1 nnode1 vssa vssa ci_cell
Xngroup1_unit1 topn ngate1 nnode1 nnode1 vssa vssa ci_cell

* N side, group of 4
Xngroup2_unit0 topn ngate2 nnode2 nnode2 vssa vssa ci_cell
Xngroup2_unit1 topn ngate2 nnode2 nnode2 vssa vssa ci_cell
Xngroup2_unit2 topn ngate2 nnode2 nnode2 vssa vssa ci_cell
Xngroup2_unit3 topn ngate2 nnode2 nnode2 vssa vssa ci_cell

* N side, group of 8
Xngroup3_unit0 topn ngate3 nnode3 nnode3 vssa vssa ci_cell
Xngroup3_unit1 topn ngate3 nnode3 nnode3 vssa vssa ci_cell
Xngroup3_unit2 topn ngate3 nnode3 nnode3 vssa vssa ci_cell
Xngroup3_unit3 topn ngate3 nnode3 nnode3 vssa vssa ci_cell
Xngroup3_unit4 topn ngate3 nnode3 nnode3 vssa vssa ci_cell
Xngroup3_unit5 topn ngate3 nnode3 nnode3 vssa vssa ci_cell
Xngroup3_unit6 topn ngate3 nnode3 nnode3 vssa vssa ci_cell
Xngroup3_unit7 topn ngate3 nnode3 nnode3 vssa vssa ci_cell

* N side, group of 16
Xngroup4_unit0 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit1 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit2 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit3 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit4 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit5 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit6 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit7 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit8 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit9 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit10 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit11 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit12 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit13 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit14 topn ngate4 nnode4 nnode4 vssa vssa ci_cell
Xngroup4_unit15 topn ngate4 nnode4 nnode4 vssa vssa ci_cell

* N side, half cell
* Two stacked units with their capacitors in series give half the current into half
* the capacitance. The stack and series nodes are cleared through their own ports.
Xnhalf_upper topn nhalf_gate nhalf_stack nhalf_node nhalf_middle vssa ci_cell
Xnhalf_lower nhalf_stack nhalf_gate nhalf_node nhalf_middle vssa vssa ci_cell

* estimated wire loads
* Every group is spread over the array, so its line length grows with its cell count.
Cw_pgate0 pgate0 vssa 0.2f
Cw_pnode0 pnode0 vssa 0.15f
Cw_pgate1 pgate1 vssa 0.4f
Cw_pnode1 pnode1 vssa 0.3f
Cw_pgate2 pgate2 vssa 0.8f
Cw_pnode2 pnode2 vssa 0.6f
Cw_pgate3 pgate3 vssa 1.6f
Cw_pnode3 pnode3 vssa 1.2f
Cw_pgate4 pgate4 vssa 3.2f
Cw_pnode4 pnode4 vssa 2.4f
Cw_phalf_gate phalf_gate vssa 0.4f
Cw_phalf_node phalf_node vssa 0.15f
Cw_phalf_middle phalf_middle vssa 0.15f
Cw_phalf_stack phalf_stack vssa 0.1f
Cw_topp topp vssa 8f
Cw_ngate0 ngate0 vssa 0.2f
Cw_nnode0 nnode0 vssa 0.15f
Cw_ngate1 ngate1 vssa 0.4f
Cw_nnode1 nnode1 vssa 0.3f
Cw_ngate2 ngate2 vssa 0.8f
Cw_nnode2 nnode2 vssa 0.6f
Cw_ngate3 ngate3 vssa 1.6f
Cw_nnode3 nnode3 vssa 1.2f
Cw_ngate4 ngate4 vssa 3.2f
Cw_nnode4 nnode4 vssa 2.4f
Cw_nhalf_gate nhalf_gate vssa 0.4f
Cw_nhalf_node nhalf_node vssa 0.15f
Cw_nhalf_middle nhalf_middle vssa 0.15f
Cw_nhalf_stack nhalf_stack vssa 0.1f
Cw_topn topn vssa 8f

.ends ci_array
