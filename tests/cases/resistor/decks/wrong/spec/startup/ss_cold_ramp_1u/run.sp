* run at ss, 1.62 V, 27 C
.temp 27
