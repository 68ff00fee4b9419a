v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bias dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=trim[1:0] dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out_a dir=out}
B 5 77.5 17.5 82.5 22.5 {name=out_b dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=vss
dir=inout}
T {@name} 0 -82 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {bias} -55 -26 0 0 0.15 0.15 {}
T {trim[1:0]} -55 14 0 0 0.15 0.15 {}
T {out_a} 55 -26 0 1 0.15 0.15 {}
T {out_b} 55 14 0 1 0.15 0.15 {}
T {vss} 0 44 0 0 0.15 0.15 {hcenter=true}
