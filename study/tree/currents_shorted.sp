* currents_shorted.sp  branch currents with the sink cascode line shorted

* The block starts as in dc.sp and is read 1 ms later. dc.sp voids a run
* whose branch leaves 5 to 25 uA, which the shorted sinks do at every
* corner, so this deck prints every current as it is. The core's chain1
* node is printed too, because a chain far outside the supply marks the
* state where the kit's resistor model has turned negative.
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
+ source1 source2 source3 source4 lombias_shorted

* Truncation error as in dc.sp, against the resistor model's false state
.option reltol=1e-4 method=gear trtol=1

.control
tran 1u 1m 0 5u uic
let end = length(time) - 1

* Branch currents, sinks into the block and sources out of it
foreach name sink1 sink2 sink3 sink4
  let branch_ua = -1e6*i(v$name)[end]
  print branch_ua
end
foreach name source1 source2 source3 source4
  let branch_ua = 1e6*i(v$name)[end]
  print branch_ua
end

* Merged line, reference and the core's resistor chain
let cascode_n_v   = v(x1.cascode_n)[end]
let reference_n_v = v(x1.reference_n)[end]
let chain_v       = v(x1.xcore.chain1)[end]
print cascode_n_v reference_n_v chain_v
.endc

.end
