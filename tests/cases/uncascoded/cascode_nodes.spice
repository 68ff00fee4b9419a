* the cascode XMpc short of its gate and body, its model and sizes kept
.subckt lombias_core vdd vss sink source
XP3c gate_p cascode_p diode_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
XMpc gate_n mirror_p sky130_fd_pr__pfet_01v8 L=0.5 W=10
XM1c gate_n cascode_n diode_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=10
XMnc gate_p cascode_n mirror_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=10
XMsc sink cascode_n sink_mirror vss sky130_fd_pr__nfet_01v8 L=0.5 W=10
XMoc source cascode_p source_mirror vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
.ends
