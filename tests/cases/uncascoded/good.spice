* the six cascodes among lines that pass through unchanged
.subckt lombias_core vdd vss sink source
XP3c gate_p cascode_p diode_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
XMpc gate_n cascode_p mirror_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
XM1c gate_n cascode_n diode_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=10
XMnc gate_p cascode_n mirror_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=10
XMs   sink_mirror  gate_n vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.5
XMsc sink cascode_n sink_mirror vss sky130_fd_pr__nfet_01v8 L=0.5 W=10
XMoc source cascode_p source_mirror vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
* XMoc sets the source's output resistance
.ends

.subckt pair_nfet_medium drain_a gate_a source_a drain_b gate_b source_b body
XA1 drain_a gate_a source_a body sky130_fd_pr__nfet_01v8 w=2.500 l=2.000
.ends
