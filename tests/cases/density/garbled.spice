* garbled, a density test case whose area figure is garbled
.subckt garbled drain_a gate_a source_a drain_b gate_b source_b body
XA1 drain_a gate_a source_a body sky130_fd_pr__nfet_01v8 w=2.000 l=0.500
XB2 drain_b gate_b source_b body sky130_fd_pr__nfet_01v8 w=2.000 l=0.500
XD3 source_a source_a source_a body sky130_fd_pr__nfet_01v8 w=2.000 l=0.500
.ends garbled
