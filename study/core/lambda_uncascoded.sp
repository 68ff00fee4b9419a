* lambda_uncascoded.sp  hand estimate of the uncascoded core's line error

Vsupply vdd     0 pwl(0 0 1u 1.8)
Vtrim2  trim[2] 0 pwl(0 0 1u 1.8)
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpd     pd_core 0 0
Vsink   sink    0 0.9
Vsource source  0 0.9
Vbias   sink_bias 0 0.9

X1 vdd 0 trim[2] trim[1] trim[0] pd_core fast sink source sink_bias lombias_core_uncascoded

.option reltol=1e-4 method=gear

.control
save @m.x1.xn.xb2.msky130_fd_pr__nfet_01v8[gds] @m.x1.xn.xb2.msky130_fd_pr__nfet_01v8[id]
save @m.x1.xp.xb6.msky130_fd_pr__pfet_01v8[gds] @m.x1.xp.xb6.msky130_fd_pr__pfet_01v8[id]
save all
tran 10n 30u 0 0.1u uic
let end = length(time) - 1

* Both non-diode devices see the whole supply step of 0.36 V on their
* drains, and each raises the core's effective ratio by gds/id per volt.
* At a ratio of 4 in strong inversion the current moves by that ratio's
* change, and by up to 1.44 times it in weak inversion.
let lambda_n = @m.x1.xn.xb2.msky130_fd_pr__nfet_01v8[gds][end]/@m.x1.xn.xb2.msky130_fd_pr__nfet_01v8[id][end]
let lambda_p = abs(@m.x1.xp.xb6.msky130_fd_pr__pfet_01v8[gds][end]/@m.x1.xp.xb6.msky130_fd_pr__pfet_01v8[id][end])
let estimate_pct = 100*(lambda_n + lambda_p)*0.36
print lambda_n lambda_p estimate_pct
.endc

.end
