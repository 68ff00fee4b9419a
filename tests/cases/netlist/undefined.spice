* a cell that nothing defines
.subckt unit_block bias trim[1] trim[0] out_a out_b vss
X1 out_a bias vss unit_missing
.ends
