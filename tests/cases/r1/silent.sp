* silent.sp  a case that runs and prints no figure

Vline      line 0 0.6
XCapacitor 0 line 0 0 sky130_fd_pr__nfet_01v8_lvt L=10 W=10 m=8

.control
op
.endc

.end
