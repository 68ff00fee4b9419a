* settle.sp  lombias branch settling through the closed fast-settle switches

* With settle high from the start, pd_out holds every line at its rail while
* the core starts on a 1 us supply ramp, and falls 40 us later. An .op with
* pd_out high would let pd_out fall at once, but it lands in a false state
* of the core at sf_cold (core notes, section 8). The operating-point
* current is read 20 us after the edge, with the switches still closed.
Vsupply vdd     0 pwl(0 0 1u {vdd})
Vtrim2  trim[2] 0 pwl(0 0 1u {vdd})
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpdcore pd_core 0 0
Vpdout  pd_out  0 pwl(0 0 1u {vdd} 41u {vdd} 41.01u 0)
Vsettle settle  0 pwl(0 0 1u {vdd})

Vsink1   sink1   0 0.9
Vsink2   sink2   0 0.9
Vsink3   sink3   0 0.9
Vsink4   sink4   0 0.9
Vsource1 source1 0 0.9
Vsource2 source2 0 0.9
Vsource3 source3 0 0.9
Vsource4 source4 0 0.9

X1 vdd 0 trim[2] trim[1] trim[0] pd_core pd_out settle sink1 sink2 sink3 sink4
+ source1 source2 source3 source4 lombias

* A tighter truncation error than the default trtol of 7 keeps the time
* step short across the start-up and the release of the fast-settle hold. A
* 2 to 5 us step there once carried the core's resistor chain to hundreds of
* volts, where the kit's resistor model turns negative, and the run settled
* in that state.
* At trtol=1 the release still carried the chain there in a start-up at
* ff_hot on the 1 ms ramp and in a mismatch sample of the dc bench at
* ss_cold, so the truncation error is 0.5.
.option reltol=1e-4 method=gear trtol=0.5

.control
tran 10n 61u 0 50n uic

* Time from the pd_out edge to the last moment under 90%. A run that ends
* in another state prints no figure and voids itself.
foreach name sink1 sink2 sink3 sink4 source1 source2 source3 source4
  let current = abs(i(v$name))
  meas tran operating find current at=61u
  let level = 0.9*operating
  meas tran reached when current=level cross=last
  let shown = 1e6*operating
  if shown < 5 or shown > 25
    echo "Error: $name carries $&shown uA, outside 5 to 25 uA"
  else
    let settle_us = 1e6*(reached - 41u)
    print settle_us
  end
end
.endc

.end
