* Charge-injection trim DAC, five binary groups and a half cell on each MSB-side top plate

.subckt ci_dac topp topn firep0 firep1 firep2 firep3 firep4 halfp firen0 firen1 firen2 firen3 firen4 halfn clk released vb vdda vssa
Xdrive firep0 firep1 firep2 firep3 firep4 halfp firen0 firen1 firen2 firen3 firen4 halfn clk released vb
+ pgate0 pnode0 pgate1 pnode1 pgate2 pnode2 pgate3 pnode3 pgate4 pnode4 phalf_gate phalf_node phalf_middle phalf_stack
+ ngate0 nnode0 ngate1 nnode1 ngate2 nnode2 ngate3 nnode3 ngate4 nnode4 nhalf_gate nhalf_node nhalf_middle nhalf_stack vdda vssa ci_drive
Xarray topp topn
+ pgate0 pnode0 pgate1 pnode1 pgate2 pnode2 pgate3 pnode3 pgate4 pnode4 phalf_gate phalf_node phalf_middle phalf_stack
+ ngate0 nnode0 ngate1 nnode1 ngate2 nnode2 ngate3 nnode3 ngate4 nnode4 nhalf_gate nhalf_node nhalf_middle nhalf_stack vssa ci_array
.ends ci_dac
