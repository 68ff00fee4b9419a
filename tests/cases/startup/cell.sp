* cell.sp  stand-in lombias with known branch currents for the startup bench

* The bench runs a 10 us ramp here, and each branch's expected settle_us is
* given above its source.
.subckt lombias vdd vss trim[2] trim[1] trim[0] pd_core pd_out settle sink1 sink2 sink3 sink4
+ source1 source2 source3 source4

* 0, at 90% before the ramp ends
Isink1 sink1 vss pwl(0 0 5u 10u)

* 13, rising through 9 uA at 23 us after a dip
Isink2 sink2 vss pwl(0 0 5u 10u 20u 10u 21u 8u 25u 10u)

* 200, ending just under half the nominal
Isink3 sink3 vss pwl(0 0 5u 4.99u)

* 17, ending just over half the nominal
Isink4 sink4 vss pwl(0 0 30u 5.01u)

* 2, an overshoot after the 90% point does not count
Isource1 vss source1 pwl(0 0 12u 9u 15u 12u 40u 10u)

* 144, a late dip under 90%
Isource2 vss source2 pwl(0 0 5u 10u 150u 10u 151u 8.5u 160u 10u)

* 200, a current of the wrong sign
Isource3 source3 vss pwl(0 0 5u 10u)

* 0, at 90% at 7.2 us
Isource4 vss source4 pwl(0 0 8u 10u)
.ends
