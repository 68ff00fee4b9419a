* pair_ratio_case, emitted by the lombias primitive library from its options
.subckt pair_ratio_case drain_a gate_a source_a drain_b gate_b source_b body
XA3 drain_a gate_a source_a body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XB2 drain_b gate_b source_b body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XB4 drain_b gate_b source_b body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XD1 source_b source_b source_b body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XD5 source_b source_b source_b body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
.ends pair_ratio_case
