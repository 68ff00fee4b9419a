v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cascode_pfet_reference"
template="name=X1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=gate dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=cascode dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=output_1 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=source dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=body dir=inout}
T {@name} 0 -82 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -16 0 0 0.2 0.2 {hcenter=true}
T {gate} -55 -46 0 0 0.15 0.15 {}
T {cascode} 55 -46 0 1 0.15 0.15 {}
T {output_1} 55 -6 0 1 0.15 0.15 {}
T {source} -55 34 0 0 0.15 0.15 {}
T {body} 0 44 0 0 0.15 0.15 {hcenter=true}
