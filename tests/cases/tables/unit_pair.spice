* unit_pair, a table test case: two devices of 2 x 0.5 um and one dummy
.subckt unit_pair drain_a gate_a source_a drain_b gate_b source_b body
XA1 drain_a gate_a source_a body sky130_fd_pr__nfet_01v8 w=2.000 l=0.500
XB2 drain_b gate_b source_b body sky130_fd_pr__nfet_01v8 w=2.000 l=0.500
XD3 source_a source_a source_a body sky130_fd_pr__nfet_01v8 w=2.000 l=0.500
.ends unit_pair
