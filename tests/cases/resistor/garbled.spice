* garbled.spice  a segment whose length is cut
XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 L=7.2x mult=1 m=1
