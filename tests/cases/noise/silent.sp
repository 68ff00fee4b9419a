* silent.sp  a case that runs and prints no figure

Xkit  kit 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
Ikit  kit 0 dc 0 ac 1

.control
ac lin 1 1 1
.endc

.end
