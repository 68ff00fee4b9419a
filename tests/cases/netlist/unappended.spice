* the pair without its subcircuit
.subckt unit_block bias trim[1] trim[0] out_a out_b vss
X1 out_a bias tail out_b bias tail vss pair_nfet_medium
.ends
