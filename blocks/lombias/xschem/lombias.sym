v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* lombias.sym  symbol of the eight-branch bias generator
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -140 -200 140 -200 {}
L 4 140 -200 140 200 {}
L 4 -140 200 140 200 {}
L 4 -140 -200 -140 200 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=trim[2:0] dir=in}
T {trim[2:0]} -135 -86 0 0 0.15 0.15 {}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=pd_core dir=in}
T {pd_core} -135 -46 0 0 0.15 0.15 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=pd_out dir=in}
T {pd_out} -135 -6 0 0 0.15 0.15 {}
L 4 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=settle dir=in}
T {settle} -135 34 0 0 0.15 0.15 {}
L 4 140 -160 160 -160 {}
B 5 157.5 -162.5 162.5 -157.5 {name=sink1 dir=out}
T {sink1} 135 -166 0 1 0.15 0.15 {}
L 4 140 -120 160 -120 {}
B 5 157.5 -122.5 162.5 -117.5 {name=sink2 dir=out}
T {sink2} 135 -126 0 1 0.15 0.15 {}
L 4 140 -80 160 -80 {}
B 5 157.5 -82.5 162.5 -77.5 {name=sink3 dir=out}
T {sink3} 135 -86 0 1 0.15 0.15 {}
L 4 140 -40 160 -40 {}
B 5 157.5 -42.5 162.5 -37.5 {name=sink4 dir=out}
T {sink4} 135 -46 0 1 0.15 0.15 {}
L 4 140 0 160 0 {}
B 5 157.5 -2.5 162.5 2.5 {name=source1 dir=out}
T {source1} 135 -6 0 1 0.15 0.15 {}
L 4 140 40 160 40 {}
B 5 157.5 37.5 162.5 42.5 {name=source2 dir=out}
T {source2} 135 34 0 1 0.15 0.15 {}
L 4 140 80 160 80 {}
B 5 157.5 77.5 162.5 82.5 {name=source3 dir=out}
T {source3} 135 74 0 1 0.15 0.15 {}
L 4 140 120 160 120 {}
B 5 157.5 117.5 162.5 122.5 {name=source4 dir=out}
T {source4} 135 114 0 1 0.15 0.15 {}
T {@name} -140 -226 0 0 0.25 0.25 {}
T {@symname} 0 -12 0 0 0.25 0.25 {hcenter=true}
T {vdd} 0 -196 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 178 0 0 0.15 0.15 {hcenter=true}
