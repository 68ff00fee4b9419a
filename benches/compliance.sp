* compliance.sp  lombias branch currents over output voltages of 0.4 to 1.4 V

* The block starts on a 1 us supply ramp with its outputs at 0.4 V, which
* rise to 1.4 V from 2 ms to 202 ms and are read every 10 mV. A DC sweep
* restarts the operating point at every point in the kit's HSPICE mode and
* takes minutes. The output swing couples into the open filters, an error
* in proportion to the sweep rate, and a ramp twice as fast as this one gave
* spreads within 0.009 points of it at ss_cold. The trim code is a
* parameter, so that a study can run the branches at a higher current.
.param code = 4

Vsupply vdd     0 pwl(0 0 1u {vdd})
Vtrim2  trim[2] 0 pwl(0 0 1u {vdd*floor(code/4)})
Vtrim1  trim[1] 0 pwl(0 0 1u {vdd*(floor(code/2) - 2*floor(code/4))})
Vtrim0  trim[0] 0 pwl(0 0 1u {vdd*(code - 2*floor(code/2))})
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
tran 2m 202m 0 200u uic

* Points every 10 mV, 0.4 V at 2 ms and 0.9 V at 102 ms
linearize
let first  = 1
let middle = 51
let last   = 101

* A run that ends in another state prints no figure and voids itself
set running = 1
foreach name sink1 sink2 sink3 sink4 source1 source2 source3 source4
  let shown = 1e6*abs(i(v$name))[$&middle]
  if shown < 5 or shown > 25
    echo "Error: $name carries $&shown uA at 0.9 V, outside 5 to 25 uA"
    set running = 0
  end
end

* Spread of each branch over the range, against its current at 0.9 V
if $running
  foreach name sink1 sink2 sink3 sink4 source1 source2 source3 source4
    let current = abs(i(v$name))[$&first,$&last]
    let delta_pct = 100*(vecmax(current) - vecmin(current))/abs(i(v$name))[$&middle]
    print delta_pct
  end
end
.endc

.end
