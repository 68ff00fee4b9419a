* stray.sp  stand-in lombias with one branch just under the 5 uA guard

.subckt lombias vdd vss trim[2] trim[1] trim[0] pd_core pd_out settle sink1 sink2 sink3 sink4
+ source1 source2 source3 source4
Efast    fast    vss vdd vss {fraction}
Isink1   sink1   vss pwl(0 0 5u 10u)
Isink2   sink2   vss pwl(0 0 5u 4.9u)
Isink3   sink3   vss pwl(0 0 5u 10u)
Isink4   sink4   vss pwl(0 0 5u 10u)
Isource1 vss source1 pwl(0 0 5u 10u)
Isource2 vss source2 pwl(0 0 5u 10u)
Isource3 vss source3 pwl(0 0 5u 10u)
Isource4 vss source4 pwl(0 0 5u 10u)
.ends
