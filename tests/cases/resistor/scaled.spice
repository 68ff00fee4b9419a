* scaled.spice  a segment that a copy has scaled already
XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 L={0.0592+(7.2-0.0592)*(1.0)} mult=1 m=1
