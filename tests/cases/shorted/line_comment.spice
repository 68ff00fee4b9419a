* line_n only in a comment of the block and in another subcircuit
.subckt lombias vdd vss sink1
* XSinks line_n cascode_n sink1 vss vss cascode_nfet_row
XSinks reference_n cascode_n sink1 vss vss cascode_nfet_row
.ends
.subckt tie line_n vss
XTie line_n vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
