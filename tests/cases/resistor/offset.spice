* offset.spice  a segment as long as the kit's length offset
XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 L=0.0592 mult=1 m=1
