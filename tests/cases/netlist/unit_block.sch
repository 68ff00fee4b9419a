v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -80 0 0 {name=p1 lab=bias}
C {opin.sym} -300 -40 0 0 {name=p2 lab=out_a}
C {ipin.sym} -300 0 0 0 {name=p3 lab=trim[1:0]}
C {iopin.sym} -300 40 0 0 {name=p4 lab=vss}
C {opin.sym} -300 80 0 0 {name=p5 lab=out_b}
C {pair_nfet_medium.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=out_a}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 80 -40 0 1 {name=l4 lab=out_b}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=bias}
C {lab_pin.sym} 80 40 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 0 80 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -60 0 0 {name=l8 lab=trim[0]}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 320 -60 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 80 0 0 {name=l12 lab=trim[1]}
C {lab_pin.sym} 320 50 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 320 80 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 320 110 0 1 {name=l15 lab=vss}
