* core_dc.sp  lombias_core copy currents at the eight trim codes

.param code = 4

Vsupply vdd     0 pwl(0 0 1u {vdd})
Vtrim2  trim[2] 0 pwl(0 0 1u {vdd*floor(code/4)})
Vtrim1  trim[1] 0 pwl(0 0 1u {vdd*(floor(code/2) - 2*floor(code/4))})
Vtrim0  trim[0] 0 pwl(0 0 1u {vdd*(code - 2*floor(code/2))})
Vpd     pd_core 0 0
Vsink   sink    0 0.9
Vsource source  0 0.9
Vbias   sink_bias 0 0.9

X1 vdd 0 trim[2] trim[1] trim[0] pd_core fast sink source sink_bias lombias_core

* Each code's current is taken 30 us after a 1 us supply ramp from 0 V.
* An operating point from guesses near the running state landed, at fs_cold
* and code 4, in a state where the resistor model's voltage coefficient
* turns negative, at 30 times the current. A truncation error of 0.5, as in
* the block's benches, keeps the time step short across the release of the
* fast-settle hold, where a long step can carry the resistor chain there.
.option reltol=1e-4 method=gear trtol=0.5

.control
let codes_sink   = vector(8)
let codes_source = vector(8)

* Codes
let code = 0
while code < 8
  alterparam code = $&code
  reset
  tran 10n 30u 0 0.1u uic
  let end = length(time) - 1
  let codes_sink[code]   = -i(vsink)[end]
  let codes_source[code] = i(vsource)[end]
  let code = code + 1
end

* Figures per copy
foreach copy sink source
  let current = codes_$copy
  let steps = 100*(current[1,7] - current[0,6])/current[0,6]
  let step_min_pct  = vecmin(steps)
  let step_max_pct  = vecmax(steps)
  let reset_ua      = 1e6*current[4]
  let low_pct       = 100*(current[0] - current[4])/current[4]
  let high_pct      = 100*(current[7] - current[4])/current[4]
  print step_min_pct step_max_pct reset_ua low_pct high_pct
end
.endc

.end
