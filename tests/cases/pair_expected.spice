* pair_case, emitted by the lombias primitive library from its options
.subckt pair_case drain_a gate_a source_a drain_b gate_b source_b body
XA2 drain_a gate_a source_a body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XA5 drain_a gate_a source_a body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XB3 drain_b gate_b source_b body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XB4 drain_b gate_b source_b body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XD1 source_a source_a source_a body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XD6 source_a source_a source_a body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
.ends pair_case
