* headroom.sp  lombias_core device headroom at the low supply

Vsupply vdd     0 pwl(0 0 1u {vdd})
Vtrim2  trim[2] 0 pwl(0 0 1u {vdd})
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpd     pd_core 0 0
Vsink   sink    0 0.9
Vsource source  0 0.9
Vbias   sink_bias 0 0.9

Vground ground  0 0

X1 vdd ground trim[2] trim[1] trim[0] pd_core fast sink source sink_bias lombias_core

.option reltol=1e-4 method=gear

.control
* Devices as name, probe, drain, source
set devices = ( p_diode      @m.x1.xp.xa2.msky130_fd_pr__pfet_01v8[vdsat] x1.diode_p vdd      )
set devices = ( $devices p_diode_cascode @m.x1.xp3c.msky130_fd_pr__pfet_01v8[vdsat] x1.gate_p x1.diode_p )
set devices = ( $devices p_mirror        @m.x1.xp.xb6.msky130_fd_pr__pfet_01v8[vdsat] x1.mirror_p vdd )
set devices = ( $devices p_mirror_cascode @m.x1.xmpc.msky130_fd_pr__pfet_01v8[vdsat] x1.gate_n x1.mirror_p )
set devices = ( $devices n_unit_cascode  @m.x1.xm1c.msky130_fd_pr__nfet_01v8[vdsat] x1.gate_n x1.diode_n )
set devices = ( $devices n_unit          @m.x1.xn.xa6.msky130_fd_pr__nfet_01v8[vdsat] x1.diode_n ground )
set devices = ( $devices n_wide_cascode  @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vdsat] x1.gate_p x1.mirror_n )
set devices = ( $devices n_wide          @m.x1.xn.xb2.msky130_fd_pr__nfet_01v8[vdsat] x1.mirror_n x1.resistor )
set devices = ( $devices sink_cascode    @m.x1.xmsc.msky130_fd_pr__nfet_01v8[vdsat] sink x1.sink_mirror )
set devices = ( $devices sink_mirror     @m.x1.xms.msky130_fd_pr__nfet_01v8[vdsat] x1.sink_mirror ground )
set devices = ( $devices source_cascode  @m.x1.xmoc.msky130_fd_pr__pfet_01v8[vdsat] source x1.source_mirror )
set devices = ( $devices source_mirror   @m.x1.xmo.msky130_fd_pr__pfet_01v8[vdsat] x1.source_mirror vdd )

* Saturation voltages
let index = 0
foreach word $devices
  if index % 4 = 1
    save $word
  end
  let index = index + 1
end
save all

tran 10n 30u 0 0.1u uic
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
let drop_mv = 1000*v(x1.resistor)[end]
print drop_mv
.endc

.end
