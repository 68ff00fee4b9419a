* unit_stack, a density test case: one stacked finger of 2 x 1 and 2 x 0.5 um and a stacked dummy
.subckt unit_stack gate cascode output_1 source body
XM1_1 middle_1_1 gate source body sky130_fd_pr__nfet_01v8 w=2.000 l=1.000
XC1_1 output_1 cascode middle_1_1 body sky130_fd_pr__nfet_01v8 w=2.000 l=0.500
XD1_1 middle_dummy_1 source source body sky130_fd_pr__nfet_01v8 w=2.000 l=1.000
XD1_2 source source middle_dummy_1 body sky130_fd_pr__nfet_01v8 w=2.000 l=0.500
.ends unit_stack
