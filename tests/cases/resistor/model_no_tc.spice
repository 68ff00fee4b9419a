* model_no_tc.spice  the kit's resistor without its body coefficients
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
rbody t1 t2 resbody r = {2000*leff}
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
.model resbody r tc1 = {-1.47e-3} tc2 = 2.7e-6 tnom = 25
