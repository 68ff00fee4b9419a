* no .ends before the next subcircuit
.subckt unit_block bias trim[1] trim[0] out_a out_b vss
XM1 out_a trim[0] vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1

.subckt unit_other a
.ends
