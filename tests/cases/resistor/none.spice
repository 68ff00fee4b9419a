* none.spice  a netlist without a res_xhigh_po segment
XM1 drain gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 mult=1 m=1
