* line_n of this comment stays, as do those of the other subcircuits
.subckt tie line_n vss
XTie line_n vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt lombias vdd vss sink1
* line_n feeds the sinks
*.PININFO line_n:I
XFilterN1 line_n reference_n vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSinks line_n cascode_n sink1 vss vss cascode_nfet_row
.ends
.subckt probe vdd line_n
XProbe line_n line_n vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1
.ends
