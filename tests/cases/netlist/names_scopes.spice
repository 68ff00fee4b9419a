* the same element name in two subcircuits, which passes
.subckt unit_block bias trim[1] trim[0] out_a out_b vss
XM1 out_a trim[0] vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
X2 out_b bias vss unit_leaf
.ends

.subckt unit_leaf drain gate source
XM1 drain gate source source sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends
