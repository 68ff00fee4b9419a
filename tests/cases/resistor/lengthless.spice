* lengthless.spice  a segment without a length
XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 mult=1 m=1
