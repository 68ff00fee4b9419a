* run at ss, 1.62 V, 0 C
.temp 0
.param vdd=1.62
