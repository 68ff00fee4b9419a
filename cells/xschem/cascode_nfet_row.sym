v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cascode_nfet_row"
template="name=X1"}
V {}
S {}
E {}
L 4 -80 -260 80 -260 {}
L 4 80 -260 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -260 {}
L 4 0 260 0 280 {}
L 4 -100 -240 -80 -240 {}
L 4 -100 -80 -80 -80 {}
L 4 80 -60 100 -60 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=gate_1 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=cascode_1 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=output_1_1 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=source_1 dir=inout}
T {gate_1} -75 -244 0 0 0.15 0.15 {}
T {cascode_1} -75 -84 0 0 0.15 0.15 {}
T {output_1_1} 75 -64 0 1 0.15 0.15 {}
T {source_1} -75 76 0 0 0.15 0.15 {}
L 4 -100 -200 -80 -200 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=gate_2 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cascode_2 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=output_1_2 dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=source_2 dir=inout}
T {gate_2} -75 -204 0 0 0.15 0.15 {}
T {cascode_2} -75 -44 0 0 0.15 0.15 {}
T {output_1_2} 75 -24 0 1 0.15 0.15 {}
T {source_2} -75 116 0 0 0.15 0.15 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 0 -80 0 {}
L 4 80 20 100 20 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=gate_3 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=cascode_3 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=output_1_3 dir=inout}
B 5 -102.5 157.5 -97.5 162.5 {name=source_3 dir=inout}
T {gate_3} -75 -164 0 0 0.15 0.15 {}
T {cascode_3} -75 -4 0 0 0.15 0.15 {}
T {output_1_3} 75 16 0 1 0.15 0.15 {}
T {source_3} -75 156 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 40 -80 40 {}
L 4 80 60 100 60 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=gate_4 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=cascode_4 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=output_1_4 dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=source_4 dir=inout}
T {gate_4} -75 -124 0 0 0.15 0.15 {}
T {cascode_4} -75 36 0 0 0.15 0.15 {}
T {output_1_4} 75 56 0 1 0.15 0.15 {}
T {source_4} -75 196 0 0 0.15 0.15 {}
B 5 -2.5 277.5 2.5 282.5 {name=body dir=inout}
T {@name} 0 -282 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -16 0 0 0.2 0.2 {hcenter=true}
T {body} 0 244 0 0 0.15 0.15 {hcenter=true}
