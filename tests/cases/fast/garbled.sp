* garbled.sp  stand-in lombias_core without its fast pin, so the bench's instance does not fit

.subckt lombias_core vdd vss trim[2] trim[1] trim[0] pd_core sink source sink_bias
Isink   sink vss    10u
Isource vss  source 10u
.ends
