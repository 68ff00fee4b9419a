* mirror_pfet_fanout2, a cut-down extraction for the sizing tests
.subckt mirror_pfet_fanout2 input output_1 output_2 source body
X0 source__label3xt9 input__label0xt14 output_1__label1xt2 body sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=1
X1 input__label0xt1 input__label0xt0 source body sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=1
Rw0 output_1 output_1__label1xn2 1.583
Rw1 input input__label0xn1 2.35409
Rw2 input__label0xn1 input__label0xt14 18196.4
Cw0 body input__label0xn1 2.03138e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mirror_pfet_fanout2
