* core_line.sp  lombias_core copy currents over the supply range

* The supply rises from 0 V to 1.62 V, settles, then creeps to 1.98 V at
* 1 mV/us. A DC sweep is not used: in the kit's HSPICE mode its Newton steps
* fail at every other point, and the gmin stepping that follows can land in a
* state where the resistor model's voltage coefficient turns negative.
Vsupply vdd     0 pwl(0 0 10u 1.62 60u 1.62 420u 1.98 430u 1.98)
Vtrim2  trim[2] 0 1.62
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpd     pd_core 0 0
Vsink   sink    0 0.9
Vsource source  0 0.9
Vbias   sink_bias 0 0.9

X1 vdd 0 trim[2] trim[1] trim[0] pd_core fast sink source sink_bias lombias_core

* A truncation error of 0.5, as in the block's benches, because with the
* default the release of the fast-settle hold carried the resistor chain
* into the model's false state at ss, 85 C, 1.62 V with low resistors, and
* the copies read 355 and 589 uA.
.option reltol=1e-4 method=gear trtol=0.5

.control
tran 0.1u 430u 0 1u uic
let isink   = -i(vsink)
let isource = i(vsource)

* Figures per copy
foreach copy sink source
  let current = i$copy
  meas tran nominal find current when v(vdd)=1.8 rise=1
  meas tran most    max  current from=60u to=420u
  meas tran least   min  current from=60u to=420u
  let delta_pct = 100*(most - least)/nominal
  print delta_pct
end
.endc

.end
