* cascode_case, emitted by the lombias primitive library from its options
.subckt cascode_case gate cascode output_1 source body
XM0_1 middle_0_1 gate source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XC0_1 gate cascode middle_0_1 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XM0_2 middle_0_2 gate source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XC0_2 gate cascode middle_0_2 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XM0_3 middle_0_3 gate source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XC0_3 gate cascode middle_0_3 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XM0_4 middle_0_4 gate source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XC0_4 gate cascode middle_0_4 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XM1_1 middle_1_1 gate source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XC1_1 output_1 cascode middle_1_1 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XM1_2 middle_1_2 gate source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XC1_2 output_1 cascode middle_1_2 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XM1_3 middle_1_3 gate source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XC1_3 output_1 cascode middle_1_3 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XM1_4 middle_1_4 gate source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XC1_4 output_1 cascode middle_1_4 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XB1_1 middle_bias_1 cascode source body sky130_fd_pr__pfet_01v8 w=0.420 l=2.100
XB1_2 cascode cascode middle_bias_1 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XB2_1 middle_bias_2 cascode source body sky130_fd_pr__pfet_01v8 w=0.420 l=2.100
XB2_2 cascode cascode middle_bias_2 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XD1_1 middle_dummy_1 source source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XD1_2 source source middle_dummy_1 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XD2_1 middle_dummy_2 source source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XD2_2 source source middle_dummy_2 body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
.ends cascode_case
