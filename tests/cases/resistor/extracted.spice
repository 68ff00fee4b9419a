* extracted.spice  segments as an extraction writes them, among other lines
.subckt filter input output vdd
XR1 input middle vdd sky130_fd_pr__res_xhigh_po w=0.35 l=100
XR2 middle output vdd sky130_fd_pr__res_xhigh_po w=0.35 l=0.0602
C1 middle vdd 1.5f
XR3 output vdd sky130_fd_pr__res_xhigh_po_like l=5
.ends
