* dc.sp  lombias branch currents at the reset trim code

* The operating point is reached by a 1 us supply ramp from 0 V and read
* 1 ms later. By then the start-up has held the fast-settle switches and
* released them, and the charge they inject on opening, 0.2 to 0.3% of a
* branch current, has decayed through the filters. An .op lands in a false
* state at sf_cold, and with source stepping alone it misses the sinks by
* 6% at ff_hot.
Vsupply vdd     0 pwl(0 0 1u {vdd})
Vtrim2  trim[2] 0 pwl(0 0 1u {vdd})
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

* A tighter truncation error than the default trtol of 7 and a maximum step
* of 1 us keep the time step short across the start-up and the release of
* the fast-settle hold. A 2 to 5 us step there once carried the core's
* resistor chain to hundreds of volts, where the kit's resistor model turns
* negative, and the run settled in that state. With trtol=1 a 0.4 us step
* still did so in one sample of 500.
* At trtol=1 the release still carried the chain there in a start-up at
* ff_hot on the 1 ms ramp and in a mismatch sample of the dc bench at
* ss_cold, so the truncation error is 0.5.
.option reltol=1e-4 method=gear trtol=0.5

.control
tran 1u 1m 0 1u uic
let end = length(time) - 1

* Branch currents, sinks into the block and sources out of it
let current = vector(8)
let branch = 0
foreach name sink1 sink2 sink3 sink4
  let current[branch] = -i(v$name)[end]
  let branch = branch + 1
end
foreach name source1 source2 source3 source4
  let current[branch] = i(v$name)[end]
  let branch = branch + 1
end
let mean = mean(current)

* The fast line against the supply, printed in every state, so that a hold
* that never opens is judged even where the guard below voids the run
let fast_pct = 100*v(x1.fast)[end]/v(vdd)[end]
print fast_pct

* A run that ends in another state prints no figure and voids itself
set running = 1
let branch = 0
foreach name sink1 sink2 sink3 sink4 source1 source2 source3 source4
  let shown = 1e6*current[branch]
  if shown < 5 or shown > 25
    echo "Error: $name carries $&shown uA, outside 5 to 25 uA"
    set running = 0
  end
  let branch = branch + 1
end

* Figures per branch
if $running
  let branch = 0
  foreach name sink1 sink2 sink3 sink4 source1 source2 source3 source4
    let branch_ua = 1e6*current[branch]
    let {$name}_dev_pct = 100*(current[branch] - mean)/mean
    let error_pct = 100*abs(current[branch] - 10u)/10u
    print branch_ua {$name}_dev_pct error_pct
    let branch = branch + 1
  end

  * Supply current beyond the four sources
  let overhead_ua = 1e6*(-i(vsupply)[end] - current[4] - current[5] - current[6] - current[7])
  print overhead_ua
end
.endc

.end
