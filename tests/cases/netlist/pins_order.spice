* bus bits in the order of trim[0:1]
.subckt unit_block bias trim[0] trim[1] out_a out_b vss
XM1 out_a trim[0] vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends
