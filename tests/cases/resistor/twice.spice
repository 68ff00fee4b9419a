* twice.spice  a segment with two lengths
XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 L=7.2
+ l=2.2 mult=1 m=1
