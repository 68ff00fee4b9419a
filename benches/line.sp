* line.sp  lombias branch currents over the supply range

* The supply rises from 0 V to the corner's supply and holds for 1 ms while
* the gate lines settle. It then creeps to 1.62 V in 10 ms and from there to
* 1.98 V at 10 mV/ms, the sweep that is read. A DC sweep is not used, for
* the core's sake (core notes, section 8). At 1 mV/us the filters lagged the
* creep and moved the sources' spread from 0.33 to 0.17%, and a creep ten
* times as fast as this one gave spreads within 0.011 points of it at ss_cold.
Vsupply vdd     0 pwl(0 0 10u {vdd} 1m {vdd} 11m 1.62 47m 1.98 47.1m 1.98)
Vtrim2  trim[2] 0 1.62
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpdcore pd_core 0 0
Vpdout  pd_out  0 0
Vsettle settle  0 0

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
tran 10u 47.1m 0 50u uic

* Spread of each branch over the creep, against its current at 1.8 V. A
* run that ends in another state prints no figure and voids itself.
foreach name sink1 sink2 sink3 sink4 source1 source2 source3 source4
  let current = abs(i(v$name))
  meas tran nominal find current when v(vdd)=1.8 cross=last
  meas tran most    max  current from=11m to=47m
  meas tran least   min  current from=11m to=47m
  let shown = 1e6*nominal
  if shown < 5 or shown > 25
    echo "Error: $name carries $&shown uA at 1.8 V, outside 5 to 25 uA"
  else
    let delta_pct = 100*(most - least)/nominal
    print delta_pct
  end
end
.endc

.end
