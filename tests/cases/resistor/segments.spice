* segments.spice  a filter segment and a trim segment, the second continued
.subckt segments narrow wide
XNarrow narrow 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XWide wide 0 0 sky130_fd_pr__res_xhigh_po_2p85
+ L=2.2 mult=1 m=1
.ends
