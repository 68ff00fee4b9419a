* core_startup.sp  lombias_core start-up and fast hold on a supply ramp

.csparam ramp   = {ramp}
.csparam supply = {vdd}

* The reset code follows the supply, as the control logic's pins do
Vsupply vdd     0 pwl(0 0 {ramp} {vdd})
Vtrim2  trim[2] 0 pwl(0 0 {ramp} {vdd})
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpd     pd_core 0 0
Vsink   sink    0 0.9
Vsource source  0 0.9
Vbias   sink_bias 0 0.9

X1 vdd 0 trim[2] trim[1] trim[0] pd_core fast sink source sink_bias lombias_core

* The operating-point current is taken from a run of its own, 30 us after
* a 1 us ramp, never from the ramp under test. An operating point from
* guesses lands at some corners in a state where the resistor model's voltage
* coefficient turns negative, and the same guesses at 0 V mislead a transient.
* A truncation error of 0.5 in place of the default 7, as in the block's
* benches, because with the default one mismatch sample at ss_hot stopped
* 1.3 us into the ramp with its time step too small at a trim switch.
.option reltol=1e-4 method=gear trtol=0.5

.control
* Run length and maximum step
let after = 40u
let stop  = ramp + after
let step  = ramp/500
if step < 0.1u
  let step = 0.1u
end

* Operating point
alter @vsupply[pwl] = [ 0 0 1u $&supply ]
alter @vtrim2[pwl]  = [ 0 0 1u $&supply ]
tran 10n 30u 0 0.1u uic
let end   = length(time) - 1
let value = -i(vsink)[end]
set operating_sink = $&value
let value = i(vsource)[end]
set operating_source = $&value

* Ramp under test
alter @vsupply[pwl] = [ 0 0 $&ramp $&supply ]
alter @vtrim2[pwl]  = [ 0 0 $&ramp $&supply ]

tran 10n $&stop 0 $&step uic
let isink     = -i(vsink)
let isource   = i(vsource)
let opsink    = $operating_sink
let opsource  = $operating_source
let threshold = supply/2

* A fast line still high at the end opens at the end
let opened = stop
let end = length(isink) - 1
if v(fast)[end] < threshold
  meas tran opening when v(fast)=$&threshold fall=last
  let opened = opening
end

* The fast line against the supply at the end of the run
let fast_pct = 100*v(fast)[end]/supply
print fast_pct

* Figures per copy
foreach copy sink source
  let current   = i$copy
  let operating = op$copy
  let final     = current[end]

  let level = 0.9*final
  meas tran last when current=$&level cross=last
  let settle_us = 1e6*(last - ramp)
  if settle_us < 0
    let settle_us = 0
  end
  if final < 0.5*operating
    let settle_us = 1e6*after
  end

  let reach = 0.9*operating
  meas tran first   when current=$&reach rise=1
  meas tran release find current at=$&opened
  let start = first
  if start < ramp
    let start = ramp
  end

  let final_ua    = 1e6*final
  let hold_us     = 1e6*(opened - first)
  let late_us     = 1e6*(opened - start)
  if late_us < 0
    let late_us = 0
  end
  let release_pct = 100*release/operating
  print settle_us final_ua hold_us late_us release_pct
end
.endc

.end
