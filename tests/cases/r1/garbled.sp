* garbled.sp  a case whose ngspice run stops on an unknown kit capacitor

Vline      line 0 0.6
XCapacitor 0 line 0 0 sky130_fd_pr__nfet_01v8_lvx L=10 W=10 m=8

.control
op
let final_voltage = v(line)
print final_voltage
.endc

.end
