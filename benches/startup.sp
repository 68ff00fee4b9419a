* startup.sp  lombias branch start-up on a supply ramp

* The control pins stay low through the run. The trim pins carry the reset
* code and follow the supply, as the trim register's outputs do, and the
* code is a parameter so that a study can start the block at another one.
.param code = 4

.csparam ramp = {ramp}

Vsupply vdd     0 pwl(0 0 {ramp} {vdd})
Vtrim2  trim[2] 0 pwl(0 0 {ramp} {vdd*floor(code/4)})
Vtrim1  trim[1] 0 pwl(0 0 {ramp} {vdd*(floor(code/2) - 2*floor(code/4))})
Vtrim0  trim[0] 0 pwl(0 0 {ramp} {vdd*(code - 2*floor(code/2))})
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
* Run length and maximum step
let after = 200u
let stop  = ramp + after
let step  = ramp/1000
if step < 0.1u
  let step = 0.1u
end
if step > 1u
  let step = 1u
end

tran 10n $&stop 0 $&step uic
let end = length(time) - 1

* A branch over 25 uA at the end stands in a false state of the simulator,
* not in a start-up, so the run prints no figure and voids itself
set running = 1
foreach name sink1 sink2 sink3 sink4 source1 source2 source3 source4
  let shown = 1e6*abs(i(v$name)[end])
  if shown > 25
    echo "Error: $name ends at $&shown uA, over 25 uA"
    set running = 0
  end
end

* Figures per branch, sinks into the block and sources out of it
if $running
  let branch = 0
  foreach name sink1 sink2 sink3 sink4 source1 source2 source3 source4
    let current = -i(v$name)
    if branch > 3
      let current = i(v$name)
    end
    let final    = current[end]
    let final_ua = 1e6*final

    * A branch that never started counts the whole run
    let settle_us = 1e6*after
    if final >= 5u
      let level = 0.9*final
      meas tran last when current=$&level cross=last
      let settle_us = 1e6*(last - ramp)
      if settle_us < 0
        let settle_us = 0
      end
    end

    print settle_us final_ua
    let branch = branch + 1
  end
end
.endc

.end
