v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p3 lab=bias}
C {opin.sym} -300 40 0 0 {name=p4 lab=out_a}
C {opin.sym} -300 80 0 0 {name=p5 lab=out_b}
C {pair_pfet_medium.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=out_a}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 80 -40 0 1 {name=l4 lab=out_b}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=bias}
C {lab_pin.sym} 80 40 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M1
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -60 0 0 {name=l8 lab=bias}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=bias}
C {sky130_fd_pr/res_xhigh_po.sym} 300 100 0 0 {name=R1
W=0.35
L=10
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 70 0 1 {name=l12 lab=out_a}
C {lab_pin.sym} 300 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=vss}
