v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* lombias.sch  eight-branch bias generator
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -900 -260 0 0 0.8 0.8 {}
T {Core} -160 -260 0 0 0.8 0.8 {}
T {Reference branches} 440 -260 0 0 0.8 0.8 {}
T {The NMOS reference output is tied off, a matched dummy.} 440 -190 0 0 0.4 0.4 {}
T {The PMOS reference output feeds the NMOS reference,} 440 -160 0 0 0.4 0.4 {}
T {and the core's sourcing copy biases the NMOS cascode line.} 440 -130 0 0 0.4 0.4 {}
T {Gate-line filters} 1040 -260 0 0 0.8 0.8 {}
T {ngspice gives the kit resistor next to no thermal noise,} 1040 -190 0 0 0.4 0.4 {}
T {so the noise bench adds it across each filter.} 1040 -160 0 0 0.4 0.4 {}
T {The PMOS filter stands in the n-well at vdd, so that its parasitic} 1040 -130 0 0 0.4 0.4 {}
T {capacitance ties the line to vdd, as its capacitor does.} 1040 -100 0 0 0.4 0.4 {}
T {Fast-settle switches} 1040 540 0 0 0.8 0.8 {}
T {Switch drive} 2140 540 0 0 0.8 0.8 {}
T {Branch power-down} -160 1040 0 0 0.8 0.8 {}
T {pd_out pulls the reference and cascode lines, which are low impedance,} -160 1110 0 0 0.4 0.4 {}
T {so that no off device leaks into a filtered line.} -160 1140 0 0 0.4 0.4 {}
T {Sources and sinks} 1040 1040 0 0 0.8 0.8 {}
N 100 -120 100 -140 {lab=vdd}
N 100 120 100 140 {lab=vss}
N -40 -20 -60 -20 {lab=trim[2:0]}
N -40 20 -60 20 {lab=pd_core}
N 240 -40 260 -40 {lab=fast}
N 240 0 260 0 {lab=reference_p}
N 240 40 260 40 {lab=cascode_n}
N 240 80 260 80 {lab=cascode_p}
N 520 -40 500 -40 {lab=reference_p}
N 680 -40 700 -40 {lab=cascode_p}
N 680 0 700 0 {lab=reference_n}
N 520 40 500 40 {lab=vdd}
N 600 80 600 100 {lab=vdd}
N 520 260 500 260 {lab=reference_n}
N 680 260 700 260 {lab=cascode_n}
N 680 300 700 300 {lab=vss}
N 520 340 500 340 {lab=vss}
N 600 380 600 400 {lab=vss}
N 1100 30 1100 50 {lab=filter_p1}
N 1100 -30 1100 -50 {lab=reference_p}
N 1080 0 1060 0 {lab=vdd}
N 1220 30 1220 50 {lab=filter_p2}
N 1220 -30 1220 -50 {lab=filter_p1}
N 1200 0 1180 0 {lab=vdd}
N 1340 30 1340 50 {lab=filter_p3}
N 1340 -30 1340 -50 {lab=filter_p2}
N 1320 0 1300 0 {lab=vdd}
N 1460 30 1460 50 {lab=filter_p4}
N 1460 -30 1460 -50 {lab=filter_p3}
N 1440 0 1420 0 {lab=vdd}
N 1580 30 1580 50 {lab=filter_p5}
N 1580 -30 1580 -50 {lab=filter_p4}
N 1560 0 1540 0 {lab=vdd}
N 1700 30 1700 50 {lab=filter_p6}
N 1700 -30 1700 -50 {lab=filter_p5}
N 1680 0 1660 0 {lab=vdd}
N 1820 30 1820 50 {lab=filter_p7}
N 1820 -30 1820 -50 {lab=filter_p6}
N 1800 0 1780 0 {lab=vdd}
N 1940 30 1940 50 {lab=filter_p8}
N 1940 -30 1940 -50 {lab=filter_p7}
N 1920 0 1900 0 {lab=vdd}
N 2060 30 2060 50 {lab=filter_p9}
N 2060 -30 2060 -50 {lab=filter_p8}
N 2040 0 2020 0 {lab=vdd}
N 2180 30 2180 50 {lab=filter_p10}
N 2180 -30 2180 -50 {lab=filter_p9}
N 2160 0 2140 0 {lab=vdd}
N 2300 30 2300 50 {lab=filter_p11}
N 2300 -30 2300 -50 {lab=filter_p10}
N 2280 0 2260 0 {lab=vdd}
N 2420 30 2420 50 {lab=filter_p12}
N 2420 -30 2420 -50 {lab=filter_p11}
N 2400 0 2380 0 {lab=vdd}
N 2540 30 2540 50 {lab=filter_p13}
N 2540 -30 2540 -50 {lab=filter_p12}
N 2520 0 2500 0 {lab=vdd}
N 2660 30 2660 50 {lab=filter_p14}
N 2660 -30 2660 -50 {lab=filter_p13}
N 2640 0 2620 0 {lab=vdd}
N 2780 30 2780 50 {lab=filter_p15}
N 2780 -30 2780 -50 {lab=filter_p14}
N 2760 0 2740 0 {lab=vdd}
N 2900 30 2900 50 {lab=line_p}
N 2900 -30 2900 -50 {lab=filter_p15}
N 2880 0 2860 0 {lab=vdd}
N 1100 330 1100 350 {lab=filter_n1}
N 1100 270 1100 250 {lab=reference_n}
N 1080 300 1060 300 {lab=vss}
N 1220 330 1220 350 {lab=filter_n2}
N 1220 270 1220 250 {lab=filter_n1}
N 1200 300 1180 300 {lab=vss}
N 1340 330 1340 350 {lab=filter_n3}
N 1340 270 1340 250 {lab=filter_n2}
N 1320 300 1300 300 {lab=vss}
N 1460 330 1460 350 {lab=filter_n4}
N 1460 270 1460 250 {lab=filter_n3}
N 1440 300 1420 300 {lab=vss}
N 1580 330 1580 350 {lab=filter_n5}
N 1580 270 1580 250 {lab=filter_n4}
N 1560 300 1540 300 {lab=vss}
N 1700 330 1700 350 {lab=filter_n6}
N 1700 270 1700 250 {lab=filter_n5}
N 1680 300 1660 300 {lab=vss}
N 1820 330 1820 350 {lab=filter_n7}
N 1820 270 1820 250 {lab=filter_n6}
N 1800 300 1780 300 {lab=vss}
N 1940 330 1940 350 {lab=filter_n8}
N 1940 270 1940 250 {lab=filter_n7}
N 1920 300 1900 300 {lab=vss}
N 2060 330 2060 350 {lab=filter_n9}
N 2060 270 2060 250 {lab=filter_n8}
N 2040 300 2020 300 {lab=vss}
N 2180 330 2180 350 {lab=filter_n10}
N 2180 270 2180 250 {lab=filter_n9}
N 2160 300 2140 300 {lab=vss}
N 2300 330 2300 350 {lab=filter_n11}
N 2300 270 2300 250 {lab=filter_n10}
N 2280 300 2260 300 {lab=vss}
N 2420 330 2420 350 {lab=filter_n12}
N 2420 270 2420 250 {lab=filter_n11}
N 2400 300 2380 300 {lab=vss}
N 2540 330 2540 350 {lab=filter_n13}
N 2540 270 2540 250 {lab=filter_n12}
N 2520 300 2500 300 {lab=vss}
N 2660 330 2660 350 {lab=filter_n14}
N 2660 270 2660 250 {lab=filter_n13}
N 2640 300 2620 300 {lab=vss}
N 2780 330 2780 350 {lab=filter_n15}
N 2780 270 2780 250 {lab=filter_n14}
N 2760 300 2740 300 {lab=vss}
N 2900 330 2900 350 {lab=line_n}
N 2900 270 2900 250 {lab=filter_n15}
N 2880 300 2860 300 {lab=vss}
N 3120 30 3120 50 {lab=vdd}
N 3080 0 3060 0 {lab=line_p}
N 3120 -30 3120 -50 {lab=vdd}
N 3120 0 3160 0 {lab=vdd}
N 3120 270 3120 250 {lab=vss}
N 3080 300 3060 300 {lab=line_n}
N 3120 330 3120 350 {lab=vss}
N 3120 300 3160 300 {lab=vss}
N 1220 670 1220 650 {lab=reference_p}
N 1180 700 1160 700 {lab=close}
N 1220 730 1220 750 {lab=line_p}
N 1220 700 1260 700 {lab=vss}
N 1520 730 1520 750 {lab=line_p}
N 1480 700 1460 700 {lab=close_b}
N 1520 670 1520 650 {lab=reference_p}
N 1520 700 1560 700 {lab=vdd}
N 1820 670 1820 650 {lab=reference_n}
N 1780 700 1760 700 {lab=close}
N 1820 730 1820 750 {lab=line_n}
N 1820 700 1860 700 {lab=vss}
N 2320 730 2320 750 {lab=close_stack}
N 2280 700 2260 700 {lab=fast}
N 2320 670 2320 650 {lab=vdd}
N 2320 700 2360 700 {lab=vdd}
N 2320 930 2320 950 {lab=close_b}
N 2280 900 2260 900 {lab=settle}
N 2320 870 2320 850 {lab=close_stack}
N 2320 900 2360 900 {lab=vdd}
N 2620 670 2620 650 {lab=close_b}
N 2580 700 2560 700 {lab=fast}
N 2620 730 2620 750 {lab=vss}
N 2620 700 2660 700 {lab=vss}
N 2620 870 2620 850 {lab=close_b}
N 2580 900 2560 900 {lab=settle}
N 2620 930 2620 950 {lab=vss}
N 2620 900 2660 900 {lab=vss}
N 2920 730 2920 750 {lab=close}
N 2880 700 2860 700 {lab=close_b}
N 2920 670 2920 650 {lab=vdd}
N 2920 700 2960 700 {lab=vdd}
N 2920 870 2920 850 {lab=close}
N 2880 900 2860 900 {lab=close_b}
N 2920 930 2920 950 {lab=vss}
N 2920 900 2960 900 {lab=vss}
N 20 1330 20 1350 {lab=pd_out_b}
N -20 1300 -40 1300 {lab=pd_out}
N 20 1270 20 1250 {lab=vdd}
N 20 1300 60 1300 {lab=vdd}
N 20 1470 20 1450 {lab=pd_out_b}
N -20 1500 -40 1500 {lab=pd_out}
N 20 1530 20 1550 {lab=vss}
N 20 1500 60 1500 {lab=vss}
N 320 1330 320 1350 {lab=reference_p}
N 280 1300 260 1300 {lab=pd_out_b}
N 320 1270 320 1250 {lab=vdd}
N 320 1300 360 1300 {lab=vdd}
N 620 1330 620 1350 {lab=cascode_p}
N 580 1300 560 1300 {lab=pd_out_b}
N 620 1270 620 1250 {lab=vdd}
N 620 1300 660 1300 {lab=vdd}
N 320 1470 320 1450 {lab=reference_n}
N 280 1500 260 1500 {lab=pd_out}
N 320 1530 320 1550 {lab=vss}
N 320 1500 360 1500 {lab=vss}
N 620 1470 620 1450 {lab=cascode_n}
N 580 1500 560 1500 {lab=pd_out}
N 620 1530 620 1550 {lab=vss}
N 620 1500 660 1500 {lab=vss}
N 1200 1160 1200 1140 {lab=line_p}
N 1200 1320 1180 1320 {lab=cascode_p}
N 1400 1340 1420 1340 {lab=source1}
N 1200 1480 1180 1480 {lab=vdd}
N 1200 1200 1200 1180 {lab=line_p}
N 1200 1360 1180 1360 {lab=cascode_p}
N 1400 1380 1420 1380 {lab=source2}
N 1200 1520 1200 1540 {lab=vdd}
N 1200 1240 1200 1220 {lab=line_p}
N 1200 1400 1180 1400 {lab=cascode_p}
N 1400 1420 1420 1420 {lab=source3}
N 1200 1560 1200 1580 {lab=vdd}
N 1200 1280 1200 1260 {lab=line_p}
N 1200 1440 1180 1440 {lab=cascode_p}
N 1400 1460 1420 1460 {lab=source4}
N 1200 1600 1200 1620 {lab=vdd}
N 1300 1680 1300 1700 {lab=vdd}
N 1800 1160 1800 1140 {lab=line_n}
N 1800 1320 1780 1320 {lab=cascode_n}
N 2000 1340 2020 1340 {lab=sink1}
N 1800 1480 1780 1480 {lab=vss}
N 1800 1200 1800 1180 {lab=line_n}
N 1800 1360 1780 1360 {lab=cascode_n}
N 2000 1380 2020 1380 {lab=sink2}
N 1800 1520 1800 1540 {lab=vss}
N 1800 1240 1800 1220 {lab=line_n}
N 1800 1400 1780 1400 {lab=cascode_n}
N 2000 1420 2020 1420 {lab=sink3}
N 1800 1560 1800 1580 {lab=vss}
N 1800 1280 1800 1260 {lab=line_n}
N 1800 1440 1780 1440 {lab=cascode_n}
N 2000 1460 2020 1460 {lab=sink4}
N 1800 1600 1800 1620 {lab=vss}
N 1900 1680 1900 1700 {lab=vss}
C {iopin.sym} -700 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 0 0 0 {name=p3 lab=trim[2:0]}
C {ipin.sym} -700 60 0 0 {name=p4 lab=pd_core}
C {ipin.sym} -700 120 0 0 {name=p5 lab=pd_out}
C {ipin.sym} -700 180 0 0 {name=p6 lab=settle}
C {opin.sym} -700 240 0 0 {name=p7 lab=sink1}
C {opin.sym} -700 300 0 0 {name=p8 lab=sink2}
C {opin.sym} -700 360 0 0 {name=p9 lab=sink3}
C {opin.sym} -700 420 0 0 {name=p10 lab=sink4}
C {opin.sym} -700 480 0 0 {name=p11 lab=source1}
C {opin.sym} -700 540 0 0 {name=p12 lab=source2}
C {opin.sym} -700 600 0 0 {name=p13 lab=source3}
C {opin.sym} -700 660 0 0 {name=p14 lab=source4}
C {lombias_core.sym} 100 0 0 0 {name=XCore}
C {cascode_pfet_reference.sym} 600 0 0 0 {name=XReferenceP}
C {cascode_nfet_reference.sym} 600 300 0 0 {name=XReferenceN}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 0 0 0 {name=FilterP1
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1220 0 0 0 {name=FilterP2
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 0 0 0 {name=FilterP3
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 0 0 0 {name=FilterP4
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 0 0 0 {name=FilterP5
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 0 0 0 {name=FilterP6
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1820 0 0 0 {name=FilterP7
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1940 0 0 0 {name=FilterP8
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2060 0 0 0 {name=FilterP9
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 0 0 0 {name=FilterP10
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 0 0 0 {name=FilterP11
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2420 0 0 0 {name=FilterP12
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2540 0 0 0 {name=FilterP13
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2660 0 0 0 {name=FilterP14
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2780 0 0 0 {name=FilterP15
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2900 0 0 0 {name=FilterP16
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 300 0 0 {name=FilterN1
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1220 300 0 0 {name=FilterN2
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 300 0 0 {name=FilterN3
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 300 0 0 {name=FilterN4
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 300 0 0 {name=FilterN5
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 300 0 0 {name=FilterN6
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1820 300 0 0 {name=FilterN7
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1940 300 0 0 {name=FilterN8
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2060 300 0 0 {name=FilterN9
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 300 0 0 {name=FilterN10
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 300 0 0 {name=FilterN11
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2420 300 0 0 {name=FilterN12
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2540 300 0 0 {name=FilterN13
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2660 300 0 0 {name=FilterN14
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2780 300 0 0 {name=FilterN15
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2900 300 0 0 {name=FilterN16
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 0 0 0 {name=CapacitorP
W=10
L=10
nf=1
mult=6
model=pfet_01v8_lvt
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 300 0 0 {name=CapacitorN
W=10
L=10
nf=1
mult=8
model=nfet_01v8_lvt
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=SwitchPN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.58
as=0.58
pd=4.58
ps=4.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=SwitchPP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.58
as=0.58
pd=4.58
ps=4.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=SwitchN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.58
as=0.58
pd=4.58
ps=4.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 2300 700 0 0 {name=CloseFastP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 2300 900 0 0 {name=CloseSettleP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=CloseFastN
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.145
as=0.145
pd=1.58
ps=1.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 2600 900 0 0 {name=CloseSettleN
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.145
as=0.145
pd=1.58
ps=1.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 2900 700 0 0 {name=CloseP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 2900 900 0 0 {name=CloseN
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.145
as=0.145
pd=1.58
ps=1.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=OutP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=OutN
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.145
as=0.145
pd=1.58
ps=1.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=PullReferenceP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=PullCascodeP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=PullReferenceN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=PullCascodeN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {cascode_pfet_row.sym} 1300 1400 0 0 {name=XSources}
C {cascode_nfet_row.sym} 1900 1400 0 0 {name=XSinks}
C {lab_pin.sym} 100 -140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 140 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -60 -20 0 0 {name=l3 lab=trim[2:0]}
C {lab_pin.sym} -60 20 0 0 {name=l4 lab=pd_core}
C {lab_pin.sym} 260 -40 0 1 {name=l5 lab=fast}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=reference_p}
C {lab_pin.sym} 260 40 0 1 {name=l7 lab=cascode_n}
C {lab_pin.sym} 260 80 0 1 {name=l8 lab=cascode_p}
C {lab_pin.sym} 500 -40 0 0 {name=l9 lab=reference_p}
C {lab_pin.sym} 700 -40 0 1 {name=l10 lab=cascode_p}
C {lab_pin.sym} 700 0 0 1 {name=l11 lab=reference_n}
C {lab_pin.sym} 500 40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 600 100 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l14 lab=reference_n}
C {lab_pin.sym} 700 260 0 1 {name=l15 lab=cascode_n}
C {lab_pin.sym} 700 300 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 500 340 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 600 400 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1100 50 0 1 {name=l19 lab=filter_p1}
C {lab_pin.sym} 1100 -50 0 1 {name=l20 lab=reference_p}
C {lab_pin.sym} 1060 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 50 0 1 {name=l22 lab=filter_p2}
C {lab_pin.sym} 1220 -50 0 1 {name=l23 lab=filter_p1}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1340 50 0 1 {name=l25 lab=filter_p3}
C {lab_pin.sym} 1340 -50 0 1 {name=l26 lab=filter_p2}
C {lab_pin.sym} 1300 0 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 50 0 1 {name=l28 lab=filter_p4}
C {lab_pin.sym} 1460 -50 0 1 {name=l29 lab=filter_p3}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1580 50 0 1 {name=l31 lab=filter_p5}
C {lab_pin.sym} 1580 -50 0 1 {name=l32 lab=filter_p4}
C {lab_pin.sym} 1540 0 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1700 50 0 1 {name=l34 lab=filter_p6}
C {lab_pin.sym} 1700 -50 0 1 {name=l35 lab=filter_p5}
C {lab_pin.sym} 1660 0 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1820 50 0 1 {name=l37 lab=filter_p7}
C {lab_pin.sym} 1820 -50 0 1 {name=l38 lab=filter_p6}
C {lab_pin.sym} 1780 0 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1940 50 0 1 {name=l40 lab=filter_p8}
C {lab_pin.sym} 1940 -50 0 1 {name=l41 lab=filter_p7}
C {lab_pin.sym} 1900 0 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2060 50 0 1 {name=l43 lab=filter_p9}
C {lab_pin.sym} 2060 -50 0 1 {name=l44 lab=filter_p8}
C {lab_pin.sym} 2020 0 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2180 50 0 1 {name=l46 lab=filter_p10}
C {lab_pin.sym} 2180 -50 0 1 {name=l47 lab=filter_p9}
C {lab_pin.sym} 2140 0 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 2300 50 0 1 {name=l49 lab=filter_p11}
C {lab_pin.sym} 2300 -50 0 1 {name=l50 lab=filter_p10}
C {lab_pin.sym} 2260 0 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2420 50 0 1 {name=l52 lab=filter_p12}
C {lab_pin.sym} 2420 -50 0 1 {name=l53 lab=filter_p11}
C {lab_pin.sym} 2380 0 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2540 50 0 1 {name=l55 lab=filter_p13}
C {lab_pin.sym} 2540 -50 0 1 {name=l56 lab=filter_p12}
C {lab_pin.sym} 2500 0 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2660 50 0 1 {name=l58 lab=filter_p14}
C {lab_pin.sym} 2660 -50 0 1 {name=l59 lab=filter_p13}
C {lab_pin.sym} 2620 0 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2780 50 0 1 {name=l61 lab=filter_p15}
C {lab_pin.sym} 2780 -50 0 1 {name=l62 lab=filter_p14}
C {lab_pin.sym} 2740 0 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2900 50 0 1 {name=l64 lab=line_p}
C {lab_pin.sym} 2900 -50 0 1 {name=l65 lab=filter_p15}
C {lab_pin.sym} 2860 0 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1100 350 0 1 {name=l67 lab=filter_n1}
C {lab_pin.sym} 1100 250 0 1 {name=l68 lab=reference_n}
C {lab_pin.sym} 1060 300 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l70 lab=filter_n2}
C {lab_pin.sym} 1220 250 0 1 {name=l71 lab=filter_n1}
C {lab_pin.sym} 1180 300 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1340 350 0 1 {name=l73 lab=filter_n3}
C {lab_pin.sym} 1340 250 0 1 {name=l74 lab=filter_n2}
C {lab_pin.sym} 1300 300 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1460 350 0 1 {name=l76 lab=filter_n4}
C {lab_pin.sym} 1460 250 0 1 {name=l77 lab=filter_n3}
C {lab_pin.sym} 1420 300 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1580 350 0 1 {name=l79 lab=filter_n5}
C {lab_pin.sym} 1580 250 0 1 {name=l80 lab=filter_n4}
C {lab_pin.sym} 1540 300 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1700 350 0 1 {name=l82 lab=filter_n6}
C {lab_pin.sym} 1700 250 0 1 {name=l83 lab=filter_n5}
C {lab_pin.sym} 1660 300 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1820 350 0 1 {name=l85 lab=filter_n7}
C {lab_pin.sym} 1820 250 0 1 {name=l86 lab=filter_n6}
C {lab_pin.sym} 1780 300 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1940 350 0 1 {name=l88 lab=filter_n8}
C {lab_pin.sym} 1940 250 0 1 {name=l89 lab=filter_n7}
C {lab_pin.sym} 1900 300 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2060 350 0 1 {name=l91 lab=filter_n9}
C {lab_pin.sym} 2060 250 0 1 {name=l92 lab=filter_n8}
C {lab_pin.sym} 2020 300 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2180 350 0 1 {name=l94 lab=filter_n10}
C {lab_pin.sym} 2180 250 0 1 {name=l95 lab=filter_n9}
C {lab_pin.sym} 2140 300 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2300 350 0 1 {name=l97 lab=filter_n11}
C {lab_pin.sym} 2300 250 0 1 {name=l98 lab=filter_n10}
C {lab_pin.sym} 2260 300 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2420 350 0 1 {name=l100 lab=filter_n12}
C {lab_pin.sym} 2420 250 0 1 {name=l101 lab=filter_n11}
C {lab_pin.sym} 2380 300 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2540 350 0 1 {name=l103 lab=filter_n13}
C {lab_pin.sym} 2540 250 0 1 {name=l104 lab=filter_n12}
C {lab_pin.sym} 2500 300 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2660 350 0 1 {name=l106 lab=filter_n14}
C {lab_pin.sym} 2660 250 0 1 {name=l107 lab=filter_n13}
C {lab_pin.sym} 2620 300 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2780 350 0 1 {name=l109 lab=filter_n15}
C {lab_pin.sym} 2780 250 0 1 {name=l110 lab=filter_n14}
C {lab_pin.sym} 2740 300 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2900 350 0 1 {name=l112 lab=line_n}
C {lab_pin.sym} 2900 250 0 1 {name=l113 lab=filter_n15}
C {lab_pin.sym} 2860 300 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 3120 50 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3060 0 0 0 {name=l116 lab=line_p}
C {lab_pin.sym} 3120 -50 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 3160 0 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 3120 250 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3060 300 0 0 {name=l120 lab=line_n}
C {lab_pin.sym} 3120 350 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3160 300 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1220 650 0 1 {name=l123 lab=reference_p}
C {lab_pin.sym} 1160 700 0 0 {name=l124 lab=close}
C {lab_pin.sym} 1220 750 0 1 {name=l125 lab=line_p}
C {lab_pin.sym} 1260 700 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=l127 lab=line_p}
C {lab_pin.sym} 1460 700 0 0 {name=l128 lab=close_b}
C {lab_pin.sym} 1520 650 0 1 {name=l129 lab=reference_p}
C {lab_pin.sym} 1560 700 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1820 650 0 1 {name=l131 lab=reference_n}
C {lab_pin.sym} 1760 700 0 0 {name=l132 lab=close}
C {lab_pin.sym} 1820 750 0 1 {name=l133 lab=line_n}
C {lab_pin.sym} 1860 700 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2320 750 0 1 {name=l135 lab=close_stack}
C {lab_pin.sym} 2260 700 0 0 {name=l136 lab=fast}
C {lab_pin.sym} 2320 650 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2360 700 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 2320 950 0 1 {name=l139 lab=close_b}
C {lab_pin.sym} 2260 900 0 0 {name=l140 lab=settle}
C {lab_pin.sym} 2320 850 0 1 {name=l141 lab=close_stack}
C {lab_pin.sym} 2360 900 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 2620 650 0 1 {name=l143 lab=close_b}
C {lab_pin.sym} 2560 700 0 0 {name=l144 lab=fast}
C {lab_pin.sym} 2620 750 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2660 700 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2620 850 0 1 {name=l147 lab=close_b}
C {lab_pin.sym} 2560 900 0 0 {name=l148 lab=settle}
C {lab_pin.sym} 2620 950 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2660 900 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2920 750 0 1 {name=l151 lab=close}
C {lab_pin.sym} 2860 700 0 0 {name=l152 lab=close_b}
C {lab_pin.sym} 2920 650 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2960 700 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2920 850 0 1 {name=l155 lab=close}
C {lab_pin.sym} 2860 900 0 0 {name=l156 lab=close_b}
C {lab_pin.sym} 2920 950 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2960 900 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=l159 lab=pd_out_b}
C {lab_pin.sym} -40 1300 0 0 {name=l160 lab=pd_out}
C {lab_pin.sym} 20 1250 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 60 1300 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 20 1450 0 1 {name=l163 lab=pd_out_b}
C {lab_pin.sym} -40 1500 0 0 {name=l164 lab=pd_out}
C {lab_pin.sym} 20 1550 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 60 1500 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 320 1350 0 1 {name=l167 lab=reference_p}
C {lab_pin.sym} 260 1300 0 0 {name=l168 lab=pd_out_b}
C {lab_pin.sym} 320 1250 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 360 1300 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 620 1350 0 1 {name=l171 lab=cascode_p}
C {lab_pin.sym} 560 1300 0 0 {name=l172 lab=pd_out_b}
C {lab_pin.sym} 620 1250 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 660 1300 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 320 1450 0 1 {name=l175 lab=reference_n}
C {lab_pin.sym} 260 1500 0 0 {name=l176 lab=pd_out}
C {lab_pin.sym} 320 1550 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 360 1500 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 620 1450 0 1 {name=l179 lab=cascode_n}
C {lab_pin.sym} 560 1500 0 0 {name=l180 lab=pd_out}
C {lab_pin.sym} 620 1550 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 660 1500 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1200 1140 0 1 {name=l183 lab=line_p}
C {lab_pin.sym} 1180 1320 0 0 {name=l184 lab=cascode_p}
C {lab_pin.sym} 1420 1340 0 1 {name=l185 lab=source1}
C {lab_pin.sym} 1180 1480 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1200 1180 0 1 {name=l187 lab=line_p}
C {lab_pin.sym} 1180 1360 0 0 {name=l188 lab=cascode_p}
C {lab_pin.sym} 1420 1380 0 1 {name=l189 lab=source2}
C {lab_pin.sym} 1200 1540 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1200 1220 0 1 {name=l191 lab=line_p}
C {lab_pin.sym} 1180 1400 0 0 {name=l192 lab=cascode_p}
C {lab_pin.sym} 1420 1420 0 1 {name=l193 lab=source3}
C {lab_pin.sym} 1200 1580 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 1200 1260 0 1 {name=l195 lab=line_p}
C {lab_pin.sym} 1180 1440 0 0 {name=l196 lab=cascode_p}
C {lab_pin.sym} 1420 1460 0 1 {name=l197 lab=source4}
C {lab_pin.sym} 1200 1620 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 1300 1700 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1800 1140 0 1 {name=l200 lab=line_n}
C {lab_pin.sym} 1780 1320 0 0 {name=l201 lab=cascode_n}
C {lab_pin.sym} 2020 1340 0 1 {name=l202 lab=sink1}
C {lab_pin.sym} 1780 1480 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1800 1180 0 1 {name=l204 lab=line_n}
C {lab_pin.sym} 1780 1360 0 0 {name=l205 lab=cascode_n}
C {lab_pin.sym} 2020 1380 0 1 {name=l206 lab=sink2}
C {lab_pin.sym} 1800 1540 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1800 1220 0 1 {name=l208 lab=line_n}
C {lab_pin.sym} 1780 1400 0 0 {name=l209 lab=cascode_n}
C {lab_pin.sym} 2020 1420 0 1 {name=l210 lab=sink3}
C {lab_pin.sym} 1800 1580 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1800 1260 0 1 {name=l212 lab=line_n}
C {lab_pin.sym} 1780 1440 0 0 {name=l213 lab=cascode_n}
C {lab_pin.sym} 2020 1460 0 1 {name=l214 lab=sink4}
C {lab_pin.sym} 1800 1620 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1900 1700 0 1 {name=l216 lab=vss}
