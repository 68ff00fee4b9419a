* hold.sp  fast hold against the core's headroom on a slow ramp

.csparam supply = {vdd}

Vsupply vdd     0 pwl(0 0 300u {vdd})
Vtrim2  trim[2] 0 pwl(0 0 300u {vdd})
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpd     pd_core 0 0
Vsink   sink    0 0.9
Vsource source  0 0.9
Vbias   sink_bias 0 0.9

X1 vdd 0 trim[2] trim[1] trim[0] pd_core fast sink source sink_bias lombias_core

.option reltol=1e-4 method=gear

.control
tran 10n 340u 0 0.6u uic
let isink     = -i(vsink)
let end       = length(isink) - 1
let final     = isink[end]
let level90   = 0.9*final
let level99   = 0.99*final
let threshold = supply/2

* Events, each with the supply at that moment
meas tran reach90_s    when isink=$&level90 rise=1
meas tran reach99_s    when isink=$&level99 rise=1
meas tran headroom_s   when v(x1.headroom)=$&threshold rise=last
meas tran open_s       when v(fast)=$&threshold fall=last
meas tran reach90_v    find v(vdd) at=reach90_s
meas tran reach99_v    find v(vdd) at=reach99_s
meas tran headroom_v   find v(vdd) at=headroom_s
meas tran open_v       find v(vdd) at=open_s
meas tran open_current find isink at=open_s
let open_pct    = 100*open_current/final
let reach90_us  = 1e6*reach90_s
let reach99_us  = 1e6*reach99_s
let headroom_us = 1e6*headroom_s
let open_us     = 1e6*open_s
print reach90_us reach90_v reach99_us reach99_v headroom_us headroom_v open_us open_v open_pct
.endc

.end
