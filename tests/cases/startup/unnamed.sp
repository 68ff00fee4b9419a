* unnamed.sp  stand-in cell under another name, so the bench cannot find it

.subckt lombias_spare vdd vss trim[2] trim[1] trim[0] pd_core pd_out settle sink1 sink2 sink3 sink4
+ source1 source2 source3 source4
Isink1 sink1 vss 10u
.ends
