* unit_cascode, a table test case: a reference of four 1 um fingers with 0.5 um cascode gates, two bias fingers of 7 um and 0.5 um gates, two dummies
.subckt unit_cascode gate cascode output_1 source body
XM0_1 middle_0_1 gate source body sky130_fd_pr__nfet_01v8 w=1.000 l=1.000
XC0_1 gate cascode middle_0_1 body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XM0_2 middle_0_2 gate source body sky130_fd_pr__nfet_01v8 w=1.000 l=1.000
XC0_2 gate cascode middle_0_2 body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XM0_3 middle_0_3 gate source body sky130_fd_pr__nfet_01v8 w=1.000 l=1.000
XC0_3 gate cascode middle_0_3 body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XM0_4 middle_0_4 gate source body sky130_fd_pr__nfet_01v8 w=1.000 l=1.000
XC0_4 gate cascode middle_0_4 body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XM1_1 middle_1_1 gate source body sky130_fd_pr__nfet_01v8 w=1.000 l=1.000
XC1_1 output_1 cascode middle_1_1 body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XB1_1 middle_bias_1 cascode source body sky130_fd_pr__nfet_01v8 w=1.000 l=7.000
XB1_2 cascode cascode middle_bias_1 body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XB2_1 middle_bias_2 cascode source body sky130_fd_pr__nfet_01v8 w=1.000 l=7.000
XB2_2 cascode cascode middle_bias_2 body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
XD1_1 middle_dummy_1 source source body sky130_fd_pr__nfet_01v8 w=1.000 l=1.000
XD1_2 source source middle_dummy_1 body sky130_fd_pr__nfet_01v8 w=1.000 l=0.500
.ends unit_cascode
