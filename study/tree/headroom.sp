* headroom.sp  lombias branch device headroom at the ends of the range

* Sinks at 0.4 V and sources at 1.4 V, read 1 ms after a 1 us supply ramp
Vsupply vdd     0 pwl(0 0 1u {vdd})
Vtrim2  trim[2] 0 pwl(0 0 1u {vdd})
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpdcore pd_core 0 0
Vpdout  pd_out  0 0
Vsettle settle  0 0

Vsink   sink    0 0.4
Vsource source  0 1.4
Vground ground  0 0

X1 vdd ground trim[2] trim[1] trim[0] pd_core pd_out settle sink sink sink sink
+ source source source source lombias

* A tighter truncation error than the default trtol of 7 keeps the time
* step short across the start-up and the release of the fast-settle hold. A
* 2 to 5 us step there once carried the core's resistor chain to hundreds of
* volts, where the kit's resistor model turns negative, and the run settled
* in that state.
.option reltol=1e-4 method=gear trtol=1

.control
* Devices as name, probe, drain, source, first finger of the first output
set devices = ( sink_mirror      @m.x1.xsinks.x1.xm1_1.msky130_fd_pr__nfet_01v8[vdsat]   x1.xsinks.x1.middle_1_1   ground )
set devices = ( $devices sink_cascode     @m.x1.xsinks.x1.xc1_1.msky130_fd_pr__nfet_01v8[vdsat]   sink   x1.xsinks.x1.middle_1_1 )
set devices = ( $devices source_mirror    @m.x1.xsources.x1.xm1_1.msky130_fd_pr__pfet_01v8[vdsat] x1.xsources.x1.middle_1_1 vdd )
set devices = ( $devices source_cascode   @m.x1.xsources.x1.xc1_1.msky130_fd_pr__pfet_01v8[vdsat] source x1.xsources.x1.middle_1_1 )
set devices = ( $devices reference_n      @m.x1.xreferencen.xm0_1.msky130_fd_pr__nfet_01v8[vdsat] x1.xreferencen.middle_0_1 ground )
set devices = ( $devices reference_p      @m.x1.xreferencep.xm0_1.msky130_fd_pr__pfet_01v8[vdsat] x1.xreferencep.middle_0_1 vdd )

* Saturation voltages
let index = 0
foreach word $devices
  if index % 4 = 1
    save $word
  end
  let index = index + 1
end
save all

tran 1u 1m 0 5u uic
let end = length(time) - 1

* Figures per device, in mV, the margin being |vds| - |vdsat|
let index = 0
foreach word $devices
  let field = index % 4
  if field = 0
    set device = $word
  end
  if field = 1
    set probe = $word
  end
  if field = 2
    set drain = $word
  end
  if field = 3
    let vds   = 1000*abs(v($drain)[end] - v($word)[end])
    let saturation = $probe
    let vdsat = 1000*abs(saturation[end])
    let margin = vds - vdsat
    echo "device $device vds_mv = $&vds vdsat_mv = $&vdsat"
    print margin
  end
  let index = index + 1
end
let branch_ua = -1e6*i(vsink)[end]/4
print branch_ua
.endc

.end
