* a multiplier on the pair
.subckt unit_block bias trim[1] trim[0] out_a out_b vss
X1 out_a bias tail out_b bias tail vss pair_nfet_medium m=2
.ends

.subckt pair_nfet_medium drain_a gate_a source_a drain_b gate_b source_b body
XA1 drain_a gate_a source_a body sky130_fd_pr__nfet_01v8 w=2.500 l=2.000
.ends pair_nfet_medium
