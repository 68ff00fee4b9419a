* core.sp  stand-in lombias_core whose fast line falls to a set fraction

* The bench looks for a falling edge through half the supply whenever fast
* ends below it, so the line follows the supply as a hold does and falls at
* 20 us to the fraction that the test gives. Both copies carry 10 uA.
.subckt lombias_core vdd vss trim[2] trim[1] trim[0] pd_core fast sink source sink_bias
Vlevel  level vss    pwl(0 1 20u 1 21u {fraction})
Bfast   fast  vss    v = v(vdd)*v(level)
Isink   sink  vss    pwl(0 0 5u 10u)
Isource vss   source pwl(0 0 5u 10u)
.ends
