* model_garbled.spice  the kit's resistor with a cut tc2
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e- tnom = 25
.ends sky130_fd_pr__res_xhigh_po
