* a layout subcircuit under another name
.subckt pair_nfet_small drain_a gate_a source_a drain_b gate_b source_b body
XA1 drain_a gate_a source_a body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
.ends pair_nfet_small
