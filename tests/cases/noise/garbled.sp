* garbled.sp  a case whose ngspice run stops on an unknown kit resistor

Xkit  kit 0 0 sky130_fd_pr__res_xhigh_po_0p36 l=100
Ikit  kit 0 dc 0 ac 1

.control
ac lin 1 1 1
let kit_resistance = abs(v(kit))
print kit_resistance
.endc

.end
