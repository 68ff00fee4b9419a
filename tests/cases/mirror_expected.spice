* mirror_case, emitted by the lombias primitive library from its options
.subckt mirror_case input output_1 source body
XI1 input input source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XI2 input input source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XO1_1 output_1 input source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XO1_2 output_1 input source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XO1_3 output_1 input source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XO1_4 output_1 input source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XD1 source source source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XD2 source source source body sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
.ends mirror_case
