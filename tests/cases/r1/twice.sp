* twice.sp  a case that prints its final voltage twice

Vline      line 0 0.6
XCapacitor 0 line 0 0 sky130_fd_pr__nfet_01v8_lvt L=10 W=10 m=8

.control
op
let final_voltage = v(line)
print final_voltage
print final_voltage
.endc

.end
