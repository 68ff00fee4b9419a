v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* lombias_core.sym  symbol of the bias core
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
L 4 120 80 140 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=trim[2:0] dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=pd_core dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=fast dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=sink dir=out}
B 5 137.5 37.5 142.5 42.5 {name=source dir=out}
B 5 137.5 77.5 142.5 82.5 {name=sink_bias dir=out}
T {@name} -120 -126 0 0 0.25 0.25 {}
T {@symname} 0 -12 0 0 0.25 0.25 {hcenter=true}
T {vdd} 0 -96 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 78 0 0 0.15 0.15 {hcenter=true}
T {trim[2:0]} -115 -26 0 0 0.15 0.15 {}
T {pd_core} -115 14 0 0 0.15 0.15 {}
T {fast} 115 -46 0 1 0.15 0.15 {}
T {sink} 115 -6 0 1 0.15 0.15 {}
T {source} 115 34 0 1 0.15 0.15 {}
T {sink_bias} 115 74 0 1 0.15 0.15 {}
