* half_bias, a table test case: a bias finger with its bias gate alone
.subckt half_bias gate cascode source body
XC0_1 gate cascode middle_0_1 body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XB1_1 middle_bias_1 cascode source body sky130_fd_pr__nfet_01v8 w=1.000 l=7.000
.ends half_bias
