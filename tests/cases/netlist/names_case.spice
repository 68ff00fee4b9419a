* two elements whose names differ only in case
.subckt unit_block bias trim[1] trim[0] out_a out_b vss
XCP out_a trim[0] vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XCp out_b trim[1] vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends
