* a tile of pairs, whose subcircuit holds the pair
.subckt unit_block bias trim[1] trim[0] out_a out_b vss
X1 out_a bias vss out_b bias vss out_a bias vss out_b bias vss vss pair_nfet_tiled
.ends
