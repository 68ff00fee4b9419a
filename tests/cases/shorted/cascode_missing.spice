* the block whose sink cascode line is named only in a comment
.subckt lombias vdd vss sink1
* cascode_n is set by the reference's bias unit
XFilterN1 line_n reference_n vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSinks line_n cascode_bias sink1 vss vss cascode_nfet_row
.ends
