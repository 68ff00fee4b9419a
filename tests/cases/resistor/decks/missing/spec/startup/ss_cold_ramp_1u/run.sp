* run at ss, 1.62 V
.param vdd=1.62
