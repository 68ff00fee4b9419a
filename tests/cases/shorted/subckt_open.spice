* the block cut before its .ends
.subckt lombias vdd vss sink1
XFilterN1 line_n reference_n vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSinks line_n cascode_n sink1 vss vss cascode_nfet_row
