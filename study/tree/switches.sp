* switches.sp  fast-settle switch resistance against the filter it shorts

* The block starts as in dc.sp, but with settle high, so that the switches
* stay closed and each line sits at its reference. After 1 ms each switch's
* 1/gds is read at its line's own voltage. The core's chain1 node is
* printed too, because a chain far outside the supply marks the state where
* the kit's resistor model has turned negative.
Vsupply vdd     0 pwl(0 0 1u {vdd})
Vtrim2  trim[2] 0 pwl(0 0 1u {vdd})
Vtrim1  trim[1] 0 0
Vtrim0  trim[0] 0 0
Vpdcore pd_core 0 0
Vpdout  pd_out  0 0
Vsettle settle  0 pwl(0 0 1u {vdd})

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

* Filter replicas
* The closed switch hides the filter from a probe of the block, so each
* filter is read on a copy of its 16 kit resistors, body on the same rail,
* held at its line's voltage with 50 mV across it.
.subckt filter_replica top bottom body
XSegment1  top       segment1  body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment2  segment1  segment2  body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment3  segment2  segment3  body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment4  segment3  segment4  body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment5  segment4  segment5  body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment6  segment5  segment6  body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment7  segment6  segment7  body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment8  segment7  segment8  body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment9  segment8  segment9  body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment10 segment9  segment10 body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment11 segment10 segment11 body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment12 segment11 segment12 body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment13 segment12 segment13 body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment14 segment13 segment14 body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment15 segment14 segment15 body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XSegment16 segment15 bottom    body sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
.ends filter_replica

Ebase_p    base_p    0      x1.line_p 0 1
Vacross_p  top_p     base_p 50m
XReplicaP  top_p     end_p  vdd filter_replica
Vreplica_p end_p     base_p 0

Ebase_n    base_n    0      x1.line_n 0 1
Vacross_n  top_n     base_n 50m
XReplicaN  top_n     end_n  0   filter_replica
Vreplica_n end_n     base_n 0

* Truncation error as in dc.sp, against the resistor model's false state
.option reltol=1e-4 method=gear trtol=1

.control
save all
save @m.x1.xswitchn.msky130_fd_pr__nfet_01v8[gds]
save @m.x1.xswitchpn.msky130_fd_pr__nfet_01v8[gds]
save @m.x1.xswitchpp.msky130_fd_pr__pfet_01v8[gds]
tran 1u 1m 0 5u uic
let end = length(time) - 1

* Line voltages
let line_n_v = v(x1.line_n)[end]
let line_p_v = v(x1.line_p)[end]
let chain_v  = v(x1.xcore.chain1)[end]
print line_n_v line_p_v chain_v

* Switch resistances, the transmission gate as its two devices in parallel
let switch_n_kohm  = 1e-3/@m.x1.xswitchn.msky130_fd_pr__nfet_01v8[gds][end]
let switch_pn_kohm = 1e-3/@m.x1.xswitchpn.msky130_fd_pr__nfet_01v8[gds][end]
let switch_pp_kohm = 1e-3/@m.x1.xswitchpp.msky130_fd_pr__pfet_01v8[gds][end]
let switch_p_kohm  = 1e-3/(@m.x1.xswitchpn.msky130_fd_pr__nfet_01v8[gds][end] + @m.x1.xswitchpp.msky130_fd_pr__pfet_01v8[gds][end])
print switch_n_kohm switch_pn_kohm switch_pp_kohm switch_p_kohm

* Filter resistances and each switch against its filter
let filter_n_kohm = 1e-3*50m/i(vreplica_n)[end]
let filter_p_kohm = 1e-3*50m/i(vreplica_p)[end]
let ratio_n_pct   = 100*switch_n_kohm/filter_n_kohm
let ratio_p_pct   = 100*switch_p_kohm/filter_p_kohm
print filter_n_kohm filter_p_kohm ratio_n_pct ratio_p_pct
.endc

.end
