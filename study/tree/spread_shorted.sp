* spread_shorted.sp  compliance spread with the sink cascode line shorted

* The sweep of compliance.sp on lombias_shorted, printing each branch's
* spread and its current at 0.9 V. compliance.sp voids a run whose branch
* leaves 5 to 25 uA at 0.9 V, which the shorted sinks do at every corner, so
* this deck prints the spread as it is. The core's chain1 node is printed
* too, because a chain far outside the supply marks the state where the
* kit's resistor model has turned negative.
Vsupply vdd     0 pwl(0 0 1u {vdd})
Vtrim2  trim[2] 0 pwl(0 0 1u {vdd})
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpdcore pd_core 0 0
Vpdout  pd_out  0 0
Vsettle settle  0 0

Voutput output  0 pwl(0 0.4 2m 0.4 202m 1.4)

Vsink1   sink1   output 0
Vsink2   sink2   output 0
Vsink3   sink3   output 0
Vsink4   sink4   output 0
Vsource1 source1 output 0
Vsource2 source2 output 0
Vsource3 source3 output 0
Vsource4 source4 output 0

X1 vdd 0 trim[2] trim[1] trim[0] pd_core pd_out settle sink1 sink2 sink3 sink4
+ source1 source2 source3 source4 lombias_shorted

* Truncation error as in compliance.sp, against the resistor model's false
* state
.option reltol=1e-4 method=gear trtol=1

.control
tran 2m 202m 0 200u uic

* Points every 10 mV, 0.4 V at 2 ms and 0.9 V at 102 ms
linearize
let first  = 1
let middle = 51
let last   = 101
let chain_v = v(x1.xcore.chain1)[$&last]

* Spread of each branch over the range, against its current at 0.9 V
foreach name sink1 sink2 sink3 sink4 source1 source2 source3 source4
  let current    = abs(i(v$name))[$&first,$&last]
  let delta_pct  = 100*(vecmax(current) - vecmin(current))/abs(i(v$name))[$&middle]
  let current_ua = 1e6*abs(i(v$name))[$&middle]
  print delta_pct current_ua
end
print chain_v
.endc

.end
