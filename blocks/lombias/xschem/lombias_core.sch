v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* lombias_core.sch  bias core, trim, start-up and headroom timer
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Core} -160 -260 0 0 0.8 0.8 {}
T {Transistors carry the junction areas of one finger, so that} -160 -190 0 0 0.4 0.4 {}
T {every diffusion clamps its node to the substrate.} -160 -160 0 0 0.4 0.4 {}
T {Trim chain and switches} 2840 -260 0 0 0.8 0.8 {}
T {Each unit is four parallel segments drawn one by one,} 2840 -190 0 0 0.4 0.4 {}
T {because ngspice ignores m on the kit resistor.} 2840 -160 0 0 0.4 0.4 {}
T {Cascode bias} 840 -260 0 0 0.8 0.8 {}
T {Copies} 1840 -260 0 0 0.8 0.8 {}
T {Power-down} -160 1040 0 0 0.8 0.8 {}
T {Start-up} 840 1040 0 0 0.8 0.8 {}
T {Headroom comparator} -160 1690 0 0 0.8 0.8 {}
T {Timer} 1240 1690 0 0 0.8 0.8 {}
T {Ports} -900 -260 0 0 0.8 0.8 {}
T {Two inverters take the comparator to the rails, so that Tr is fully off} -160 1760 0 0 0.4 0.4 {}
T {once the canary reports full headroom.} -160 1790 0 0 0.4 0.4 {}
T {Once the hold has opened, a fortieth of the core current keeps compare high.} -160 1820 0 0 0.4 0.4 {}
T {It is off during the delay, so that an early report is withdrawn as the canary starves.} -160 1850 0 0 0.4 0.4 {}
T {Three devices of the unit width in series set the timer current,} 1240 1760 0 0 0.4 0.4 {}
T {so that it tracks the core over the corners.} 1240 1790 0 0 0.4 0.4 {}
N 3000 -60 3000 -30 {lab=resistor}
N 3000 30 3000 60 {lab=tap2}
N 3000 60 3000 90 {lab=tap2}
N 3000 150 3000 180 {lab=chain1}
N 3240 60 3240 90 {lab=tap2}
N 3240 150 3240 180 {lab=chain1}
N 3480 60 3480 90 {lab=tap2}
N 3480 150 3480 180 {lab=chain1}
N 3720 60 3720 90 {lab=tap2}
N 3720 150 3720 180 {lab=chain1}
N 3000 180 3000 210 {lab=chain1}
N 3000 270 3000 300 {lab=chain2}
N 3240 180 3240 210 {lab=chain1}
N 3240 270 3240 300 {lab=chain2}
N 3480 180 3480 210 {lab=chain1}
N 3480 270 3480 300 {lab=chain2}
N 3720 180 3720 210 {lab=chain1}
N 3720 270 3720 300 {lab=chain2}
N 3000 300 3000 330 {lab=chain2}
N 3000 390 3000 420 {lab=chain3}
N 3240 300 3240 330 {lab=chain2}
N 3240 390 3240 420 {lab=chain3}
N 3480 300 3480 330 {lab=chain2}
N 3480 390 3480 420 {lab=chain3}
N 3720 300 3720 330 {lab=chain2}
N 3720 390 3720 420 {lab=chain3}
N 3000 420 3000 450 {lab=chain3}
N 3000 510 3000 540 {lab=tap1}
N 3240 420 3240 450 {lab=chain3}
N 3240 510 3240 540 {lab=tap1}
N 3480 420 3480 450 {lab=chain3}
N 3480 510 3480 540 {lab=tap1}
N 3720 420 3720 450 {lab=chain3}
N 3720 510 3720 540 {lab=tap1}
N 3000 540 3000 570 {lab=tap1}
N 3000 630 3000 660 {lab=chain4}
N 3240 540 3240 570 {lab=tap1}
N 3240 630 3240 660 {lab=chain4}
N 3480 540 3480 570 {lab=tap1}
N 3480 630 3480 660 {lab=chain4}
N 3720 540 3720 570 {lab=tap1}
N 3720 630 3720 660 {lab=chain4}
N 3000 660 3000 690 {lab=chain4}
N 3000 750 3000 780 {lab=tap0}
N 3240 660 3240 690 {lab=chain4}
N 3240 750 3240 780 {lab=tap0}
N 3480 660 3480 690 {lab=chain4}
N 3480 750 3480 780 {lab=tap0}
N 3720 660 3720 690 {lab=chain4}
N 3720 750 3720 780 {lab=tap0}
N 3000 780 3000 810 {lab=tap0}
N 3000 870 3000 900 {lab=vss}
N 3240 780 3240 810 {lab=tap0}
N 3240 870 3240 900 {lab=vss}
N 3480 780 3480 810 {lab=tap0}
N 3480 870 3480 900 {lab=vss}
N 3720 780 3720 810 {lab=tap0}
N 3720 870 3720 900 {lab=vss}
N 3000 60 3240 60 {lab=tap2}
N 3240 60 3480 60 {lab=tap2}
N 3480 60 3720 60 {lab=tap2}
N 3000 180 3240 180 {lab=chain1}
N 3240 180 3480 180 {lab=chain1}
N 3480 180 3720 180 {lab=chain1}
N 3000 300 3240 300 {lab=chain2}
N 3240 300 3480 300 {lab=chain2}
N 3480 300 3720 300 {lab=chain2}
N 3000 420 3240 420 {lab=chain3}
N 3240 420 3480 420 {lab=chain3}
N 3480 420 3720 420 {lab=chain3}
N 3000 540 3240 540 {lab=tap1}
N 3240 540 3480 540 {lab=tap1}
N 3480 540 3720 540 {lab=tap1}
N 3000 660 3240 660 {lab=chain4}
N 3240 660 3480 660 {lab=chain4}
N 3480 660 3720 660 {lab=chain4}
N 3000 780 3240 780 {lab=tap0}
N 3240 780 3480 780 {lab=tap0}
N 3480 780 3720 780 {lab=tap0}
N 3000 900 3240 900 {lab=vss}
N 3240 900 3480 900 {lab=vss}
N 3480 900 3720 900 {lab=vss}
N 20 220 20 250 {lab=diode_p}
N 20 310 20 340 {lab=gate_p}
N -40 280 -20 280 {lab=cascode_p}
N 20 280 140 280 {lab=vdd}
N 420 220 420 250 {lab=mirror_p}
N 420 310 420 340 {lab=gate_n}
N 360 280 380 280 {lab=cascode_p}
N 420 280 540 280 {lab=vdd}
N 420 460 420 490 {lab=gate_n}
N 420 550 420 580 {lab=diode_n}
N 360 520 380 520 {lab=cascode_n}
N 420 520 540 520 {lab=vss}
N 20 460 20 490 {lab=gate_p}
N 20 550 20 580 {lab=mirror_n}
N -40 520 -20 520 {lab=cascode_n}
N 20 520 140 520 {lab=vss}
N 2960 0 2980 0 {lab=vss}
N 2960 120 2980 120 {lab=vss}
N 3200 120 3220 120 {lab=vss}
N 3440 120 3460 120 {lab=vss}
N 3680 120 3700 120 {lab=vss}
N 2960 240 2980 240 {lab=vss}
N 3200 240 3220 240 {lab=vss}
N 3440 240 3460 240 {lab=vss}
N 3680 240 3700 240 {lab=vss}
N 2960 360 2980 360 {lab=vss}
N 3200 360 3220 360 {lab=vss}
N 3440 360 3460 360 {lab=vss}
N 3680 360 3700 360 {lab=vss}
N 2960 480 2980 480 {lab=vss}
N 3200 480 3220 480 {lab=vss}
N 3440 480 3460 480 {lab=vss}
N 3680 480 3700 480 {lab=vss}
N 2960 600 2980 600 {lab=vss}
N 3200 600 3220 600 {lab=vss}
N 3440 600 3460 600 {lab=vss}
N 3680 600 3700 600 {lab=vss}
N 2960 720 2980 720 {lab=vss}
N 3200 720 3220 720 {lab=vss}
N 3440 720 3460 720 {lab=vss}
N 3680 720 3700 720 {lab=vss}
N 2960 840 2980 840 {lab=vss}
N 3200 840 3220 840 {lab=vss}
N 3440 840 3460 840 {lab=vss}
N 3680 840 3700 840 {lab=vss}
N 4120 240 4120 270 {lab=tap2}
N 4120 330 4120 360 {lab=tap1}
N 4060 300 4080 300 {lab=trim[2]}
N 4120 300 4240 300 {lab=vss}
N 4120 600 4120 630 {lab=tap1}
N 4120 690 4120 720 {lab=tap0}
N 4060 660 4080 660 {lab=trim[1]}
N 4120 660 4240 660 {lab=vss}
N 4120 820 4120 850 {lab=tap0}
N 4120 910 4120 940 {lab=vss}
N 4060 880 4080 880 {lab=trim[0]}
N 4120 880 4240 880 {lab=vss}
N 1020 -60 1020 -30 {lab=vdd}
N 1020 30 1020 60 {lab=cascode_n}
N 960 0 980 0 {lab=gate_p}
N 1020 0 1140 0 {lab=vdd}
N 1020 180 1020 210 {lab=cascode_n}
N 1020 270 1020 300 {lab=bias_n}
N 960 240 980 240 {lab=cascode_n}
N 1020 240 1140 240 {lab=vss}
N 1020 420 1020 450 {lab=bias_n}
N 1020 510 1020 540 {lab=vss}
N 960 480 980 480 {lab=cascode_n}
N 1020 480 1140 480 {lab=vss}
N 1420 420 1420 450 {lab=cascode_p}
N 1420 510 1420 540 {lab=vss}
N 1360 480 1380 480 {lab=gate_n}
N 1420 480 1540 480 {lab=vss}
N 1420 180 1420 210 {lab=bias_p}
N 1420 270 1420 300 {lab=cascode_p}
N 1360 240 1380 240 {lab=cascode_p}
N 1420 240 1540 240 {lab=vdd}
N 1420 -60 1420 -30 {lab=vdd}
N 1420 30 1420 60 {lab=bias_p}
N 1360 0 1380 0 {lab=cascode_p}
N 1420 0 1540 0 {lab=vdd}
N 2020 420 2020 450 {lab=sink_mirror}
N 2020 510 2020 540 {lab=vss}
N 1960 480 1980 480 {lab=gate_n}
N 2020 480 2140 480 {lab=vss}
N 2020 180 2020 210 {lab=sink}
N 2020 270 2020 300 {lab=sink_mirror}
N 1960 240 1980 240 {lab=cascode_n}
N 2020 240 2140 240 {lab=vss}
N 2020 700 2020 730 {lab=sink_bias}
N 2020 790 2020 820 {lab=vss}
N 1960 760 1980 760 {lab=gate_n}
N 2020 760 2140 760 {lab=vss}
N 2420 -60 2420 -30 {lab=vdd}
N 2420 30 2420 60 {lab=source_mirror}
N 2360 0 2380 0 {lab=gate_p}
N 2420 0 2540 0 {lab=vdd}
N 2420 180 2420 210 {lab=source_mirror}
N 2420 270 2420 300 {lab=source}
N 2360 240 2380 240 {lab=cascode_p}
N 2420 240 2540 240 {lab=vdd}
N 20 1240 20 1270 {lab=vdd}
N 20 1330 20 1360 {lab=pd_core_b}
N -40 1300 -20 1300 {lab=pd_core}
N 20 1300 140 1300 {lab=vdd}
N 20 1480 20 1510 {lab=pd_core_b}
N 20 1570 20 1600 {lab=vss}
N -40 1540 -20 1540 {lab=pd_core}
N 20 1540 140 1540 {lab=vss}
N 420 1240 420 1270 {lab=vdd}
N 420 1330 420 1360 {lab=gate_p}
N 360 1300 380 1300 {lab=pd_core_b}
N 420 1300 540 1300 {lab=vdd}
N 420 1480 420 1510 {lab=gate_n}
N 420 1570 420 1600 {lab=vss}
N 360 1540 380 1540 {lab=pd_core}
N 420 1540 540 1540 {lab=vss}
N 1020 1240 1020 1270 {lab=kick_pull}
N 1020 1330 1020 1360 {lab=kick}
N 960 1300 980 1300 {lab=pd_core}
N 1020 1300 1140 1300 {lab=vdd}
N 1020 1480 1020 1510 {lab=kick}
N 1020 1570 1020 1600 {lab=vss}
N 960 1540 980 1540 {lab=gate_n}
N 1020 1540 1140 1540 {lab=vss}
N 1420 1480 1420 1510 {lab=kick}
N 1420 1570 1420 1600 {lab=vss}
N 1360 1540 1380 1540 {lab=pd_core}
N 1420 1540 1540 1540 {lab=vss}
N 1820 1480 1820 1510 {lab=gate_p}
N 1820 1570 1820 1600 {lab=vss}
N 1760 1540 1780 1540 {lab=kick}
N 1820 1540 1940 1540 {lab=vss}
N 2220 1480 2220 1510 {lab=cascode_p}
N 2220 1570 2220 1600 {lab=vss}
N 2160 1540 2180 1540 {lab=kick}
N 2220 1540 2340 1540 {lab=vss}
N 20 1890 20 1920 {lab=vdd}
N 20 1980 20 2010 {lab=canary}
N -40 1950 -20 1950 {lab=canary}
N 20 1950 140 1950 {lab=vdd}
N -40 2190 -20 2190 {lab=vss}
N 0 2130 0 2160 {lab=canary}
N 0 2220 0 2250 {lab=canary_n}
N 20 2370 20 2400 {lab=canary_n}
N 20 2460 20 2490 {lab=vss}
N -40 2430 -20 2430 {lab=gate_n}
N 20 2430 140 2430 {lab=vss}
N 420 1890 420 1920 {lab=vdd}
N 420 1980 420 2010 {lab=compare}
N 360 1950 380 1950 {lab=canary}
N 420 1950 540 1950 {lab=vdd}
N 420 2130 420 2160 {lab=compare}
N 420 2220 420 2250 {lab=vss}
N 360 2190 380 2190 {lab=gate_n}
N 420 2190 540 2190 {lab=vss}
N 820 2130 820 2160 {lab=compare}
N 820 2220 820 2250 {lab=vss}
N 760 2190 780 2190 {lab=pd_core}
N 820 2190 940 2190 {lab=vss}
N 2220 2130 2220 2160 {lab=vss}
N 2220 2220 2220 2250 {lab=vss}
N 2160 2190 2180 2190 {lab=timer}
N 2220 2190 2340 2190 {lab=vss}
N 1420 2130 1420 2160 {lab=compare}
N 1420 2220 1420 2250 {lab=vss}
N 1360 2190 1380 2190 {lab=kick}
N 1420 2190 1540 2190 {lab=vss}
N 1820 1890 1820 1920 {lab=vdd}
N 1820 1980 1820 2010 {lab=timer}
N 1760 1950 1780 1950 {lab=headroom}
N 1820 1950 1940 1950 {lab=vdd}
N 1820 2130 1820 2160 {lab=timer}
N 1820 2220 1820 2250 {lab=discharge1}
N 1760 2190 1780 2190 {lab=gate_n}
N 1820 2190 1940 2190 {lab=vss}
N 2620 1890 2620 1920 {lab=vdd}
N 2620 1980 2620 2010 {lab=timer_b}
N 2560 1950 2580 1950 {lab=timer}
N 2620 1950 2740 1950 {lab=vdd}
N 2620 2130 2620 2160 {lab=timer_b}
N 2620 2220 2620 2250 {lab=vss}
N 2560 2190 2580 2190 {lab=timer}
N 2620 2190 2740 2190 {lab=vss}
N 3020 1890 3020 1920 {lab=vdd}
N 3020 1980 3020 2010 {lab=fast}
N 2960 1950 2980 1950 {lab=timer_b}
N 3020 1950 3140 1950 {lab=vdd}
N 3020 2130 3020 2160 {lab=fast}
N 3020 2220 3020 2250 {lab=vss}
N 2960 2190 2980 2190 {lab=timer_b}
N 3020 2190 3140 2190 {lab=vss}
N 20 2610 20 2640 {lab=vdd}
N 20 2700 20 2730 {lab=keep}
N -40 2670 -20 2670 {lab=canary}
N 20 2670 140 2670 {lab=vdd}
N 20 2850 20 2880 {lab=keep}
N 20 2940 20 2970 {lab=compare}
N -40 2910 -20 2910 {lab=fast}
N 20 2910 140 2910 {lab=vdd}
N 420 2610 420 2640 {lab=vdd}
N 420 2700 420 2730 {lab=starved}
N 360 2670 380 2670 {lab=compare}
N 420 2670 540 2670 {lab=vdd}
N 420 2850 420 2880 {lab=starved}
N 420 2940 420 2970 {lab=vss}
N 360 2910 380 2910 {lab=compare}
N 420 2910 540 2910 {lab=vss}
N 820 2610 820 2640 {lab=vdd}
N 820 2700 820 2730 {lab=headroom}
N 760 2670 780 2670 {lab=starved}
N 820 2670 940 2670 {lab=vdd}
N 820 2850 820 2880 {lab=headroom}
N 820 2940 820 2970 {lab=vss}
N 760 2910 780 2910 {lab=starved}
N 820 2910 940 2910 {lab=vss}
N 1820 2370 1820 2400 {lab=discharge1}
N 1820 2460 1820 2490 {lab=discharge2}
N 1760 2430 1780 2430 {lab=gate_n}
N 1820 2430 1940 2430 {lab=vss}
N 1820 2610 1820 2640 {lab=discharge2}
N 1820 2700 1820 2730 {lab=vss}
N 1760 2670 1780 2670 {lab=gate_n}
N 1820 2670 1940 2670 {lab=vss}
C {pair_pfet_medium.sym} 200 0 0 0 {name=XP}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=P3c
W=10
L=0.5
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 0 {name=Mpc
W=10
L=0.5
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {pair_nfet_medium.sym} 200 800 0 1 {name=XN}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M1c
W=10
L=0.5
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mnc
W=10
L=0.5
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3000 0 2 1 {name=R0
L=7.45
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3000 120 2 1 {name=R21_0
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3240 120 2 1 {name=R21_1
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3480 120 2 1 {name=R21_2
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3720 120 2 1 {name=R21_3
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3000 240 2 1 {name=R22_0
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3240 240 2 1 {name=R22_1
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3480 240 2 1 {name=R22_2
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3720 240 2 1 {name=R22_3
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3000 360 2 1 {name=R23_0
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3240 360 2 1 {name=R23_1
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3480 360 2 1 {name=R23_2
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3720 360 2 1 {name=R23_3
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3000 480 2 1 {name=R24_0
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3240 480 2 1 {name=R24_1
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3480 480 2 1 {name=R24_2
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3720 480 2 1 {name=R24_3
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3000 600 2 1 {name=R11_0
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3240 600 2 1 {name=R11_1
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3480 600 2 1 {name=R11_2
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3720 600 2 1 {name=R11_3
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3000 720 2 1 {name=R12_0
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3240 720 2 1 {name=R12_1
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3480 720 2 1 {name=R12_2
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3720 720 2 1 {name=R12_3
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3000 840 2 1 {name=R01_0
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3240 840 2 1 {name=R01_1
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3480 840 2 1 {name=R01_2
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3720 840 2 1 {name=R01_3
L=2.2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 4100 300 0 0 {name=S2
W=22.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=6.525
as=6.525
pd=45.58
ps=45.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 4100 660 0 0 {name=S1
W=45
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=13.05
as=13.05
pd=90.58
ps=90.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 4100 880 0 0 {name=S0
W=90
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=26.1
as=26.1
pd=180.58
ps=180.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mbp1
W=5
L=1
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
ad=1.45
as=1.45
pd=10.58
ps=10.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=Mbnt
W=10
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=Mbnb
W=1
L=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=Mbn1
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.725
as=0.725
pd=5.58
ps=5.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 1400 240 0 0 {name=Mbpt
W=10
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mbpb
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=1.16
as=1.16
pd=8.58
ps=8.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=Ms
W=2.5
L=2
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
ad=0.725
as=0.725
pd=5.58
ps=5.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=Msc
W=10
L=0.5
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Mo
W=5
L=1
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
ad=1.45
as=1.45
pd=10.58
ps=10.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 2400 240 0 0 {name=Moc
W=10
L=0.5
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
ad=2.9
as=2.9
pd=20.58
ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Ip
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=In
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=Pu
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
C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=Pd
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=Su
W=0.42
L=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1540 0 0 {name=Sn
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.58
as=0.58
pd=4.58
ps=4.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1540 0 0 {name=Sp
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=Si
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1540 0 0 {name=Sv
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 0 1950 0 0 {name=Mcp
W=5
L=1
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
ad=1.45
as=1.45
pd=10.58
ps=10.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2190 2 1 {name=Rx
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 2430 0 0 {name=Mcn
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.725
as=0.725
pd=5.58
ps=5.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 400 1950 0 0 {name=Mq
W=5
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=1.45
as=1.45
pd=10.58
ps=10.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 400 2190 0 0 {name=Mr
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 800 2190 0 0 {name=Mh
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2190 0 0 {name=Ct
W=5
L=8.9
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
ad=1.45
as=1.45
pd=10.58
ps=10.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2190 0 0 {name=Mx
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1950 0 0 {name=Tr
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2190 0 0 {name=Td1
W=2.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.725
as=0.725
pd=5.58
ps=5.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1950 0 0 {name=Ap
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2190 0 0 {name=An
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.58
as=0.58
pd=4.58
ps=4.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1950 0 0 {name=Fp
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
C {sky130_fd_pr/nfet_01v8.sym} 3000 2190 0 0 {name=Fn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {iopin.sym} -700 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 0 0 0 {name=p3 lab=trim[2:0]}
C {ipin.sym} -700 60 0 0 {name=p4 lab=pd_core}
C {opin.sym} -700 120 0 0 {name=p5 lab=fast}
C {opin.sym} -700 180 0 0 {name=p6 lab=sink}
C {opin.sym} -700 240 0 0 {name=p7 lab=source}
C {opin.sym} -700 300 0 0 {name=p8 lab=sink_bias}
C {lab_pin.sym} 3000 -60 0 0 {name=l1 lab=resistor}
C {lab_pin.sym} 3000 60 0 0 {name=l2 lab=tap2}
C {lab_pin.sym} 3000 180 0 0 {name=l3 lab=chain1}
C {lab_pin.sym} 3000 300 0 0 {name=l4 lab=chain2}
C {lab_pin.sym} 3000 420 0 0 {name=l5 lab=chain3}
C {lab_pin.sym} 3000 540 0 0 {name=l6 lab=tap1}
C {lab_pin.sym} 3000 660 0 0 {name=l7 lab=chain4}
C {lab_pin.sym} 3000 780 0 0 {name=l8 lab=tap0}
C {lab_pin.sym} 3000 900 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 120 -40 0 0 {name=l10 lab=diode_p}
C {lab_pin.sym} 120 0 0 0 {name=l11 lab=gate_p}
C {lab_pin.sym} 120 40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 280 -40 0 1 {name=l13 lab=mirror_p}
C {lab_pin.sym} 280 0 0 1 {name=l14 lab=gate_p}
C {lab_pin.sym} 280 40 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 200 80 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=diode_p}
C {lab_pin.sym} 20 340 0 1 {name=l18 lab=gate_p}
C {lab_pin.sym} -40 280 0 0 {name=l19 lab=cascode_p}
C {lab_pin.sym} 140 280 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=mirror_p}
C {lab_pin.sym} 420 340 0 1 {name=l22 lab=gate_n}
C {lab_pin.sym} 360 280 0 0 {name=l23 lab=cascode_p}
C {lab_pin.sym} 540 280 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 280 760 0 1 {name=l25 lab=diode_n}
C {lab_pin.sym} 280 800 0 1 {name=l26 lab=gate_n}
C {lab_pin.sym} 280 840 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 760 0 0 {name=l28 lab=mirror_n}
C {lab_pin.sym} 120 800 0 0 {name=l29 lab=gate_n}
C {lab_pin.sym} 120 840 0 0 {name=l30 lab=resistor}
C {lab_pin.sym} 200 880 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 460 0 1 {name=l32 lab=gate_n}
C {lab_pin.sym} 420 580 0 1 {name=l33 lab=diode_n}
C {lab_pin.sym} 360 520 0 0 {name=l34 lab=cascode_n}
C {lab_pin.sym} 540 520 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l36 lab=gate_p}
C {lab_pin.sym} 20 580 0 1 {name=l37 lab=mirror_n}
C {lab_pin.sym} -40 520 0 0 {name=l38 lab=cascode_n}
C {lab_pin.sym} 140 520 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2960 0 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 2960 120 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 3200 120 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 3440 120 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 3680 120 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 2960 240 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 3200 240 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 3440 240 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3680 240 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 2960 360 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 3200 360 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 3440 360 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 3680 360 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 2960 480 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 3200 480 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 3440 480 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3680 480 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 2960 600 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 3200 600 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 3440 600 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3680 600 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2960 720 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 3200 720 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 3440 720 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3680 720 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2960 840 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 3200 840 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 3440 840 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 3680 840 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 4120 240 0 1 {name=l69 lab=tap2}
C {lab_pin.sym} 4120 360 0 1 {name=l70 lab=tap1}
C {lab_pin.sym} 4060 300 0 0 {name=l71 lab=trim[2]}
C {lab_pin.sym} 4240 300 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 4120 600 0 1 {name=l73 lab=tap1}
C {lab_pin.sym} 4120 720 0 1 {name=l74 lab=tap0}
C {lab_pin.sym} 4060 660 0 0 {name=l75 lab=trim[1]}
C {lab_pin.sym} 4240 660 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 4120 820 0 1 {name=l77 lab=tap0}
C {lab_pin.sym} 4120 940 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 4060 880 0 0 {name=l79 lab=trim[0]}
C {lab_pin.sym} 4240 880 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1020 60 0 1 {name=l82 lab=cascode_n}
C {lab_pin.sym} 960 0 0 0 {name=l83 lab=gate_p}
C {lab_pin.sym} 1140 0 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1020 180 0 1 {name=l85 lab=cascode_n}
C {lab_pin.sym} 1020 300 0 1 {name=l86 lab=bias_n}
C {lab_pin.sym} 960 240 0 0 {name=l87 lab=cascode_n}
C {lab_pin.sym} 1140 240 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1020 420 0 1 {name=l89 lab=bias_n}
C {lab_pin.sym} 1020 540 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 960 480 0 0 {name=l91 lab=cascode_n}
C {lab_pin.sym} 1140 480 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1420 420 0 1 {name=l93 lab=cascode_p}
C {lab_pin.sym} 1420 540 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1360 480 0 0 {name=l95 lab=gate_n}
C {lab_pin.sym} 1540 480 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1420 180 0 1 {name=l97 lab=bias_p}
C {lab_pin.sym} 1420 300 0 1 {name=l98 lab=cascode_p}
C {lab_pin.sym} 1360 240 0 0 {name=l99 lab=cascode_p}
C {lab_pin.sym} 1540 240 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1420 -60 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1420 60 0 1 {name=l102 lab=bias_p}
C {lab_pin.sym} 1360 0 0 0 {name=l103 lab=cascode_p}
C {lab_pin.sym} 1540 0 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 2020 420 0 1 {name=l105 lab=sink_mirror}
C {lab_pin.sym} 2020 540 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1960 480 0 0 {name=l107 lab=gate_n}
C {lab_pin.sym} 2140 480 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2020 180 0 1 {name=l109 lab=sink}
C {lab_pin.sym} 2020 300 0 1 {name=l110 lab=sink_mirror}
C {lab_pin.sym} 1960 240 0 0 {name=l111 lab=cascode_n}
C {lab_pin.sym} 2140 240 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2420 -60 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2420 60 0 1 {name=l114 lab=source_mirror}
C {lab_pin.sym} 2360 0 0 0 {name=l115 lab=gate_p}
C {lab_pin.sym} 2540 0 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 2420 180 0 1 {name=l117 lab=source_mirror}
C {lab_pin.sym} 2420 300 0 1 {name=l118 lab=source}
C {lab_pin.sym} 2360 240 0 0 {name=l119 lab=cascode_p}
C {lab_pin.sym} 2540 240 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 20 1240 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1360 0 1 {name=l122 lab=pd_core_b}
C {lab_pin.sym} -40 1300 0 0 {name=l123 lab=pd_core}
C {lab_pin.sym} 140 1300 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 20 1480 0 1 {name=l125 lab=pd_core_b}
C {lab_pin.sym} 20 1600 0 1 {name=l126 lab=vss}
C {lab_pin.sym} -40 1540 0 0 {name=l127 lab=pd_core}
C {lab_pin.sym} 140 1540 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 420 1240 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 420 1360 0 1 {name=l130 lab=gate_p}
C {lab_pin.sym} 360 1300 0 0 {name=l131 lab=pd_core_b}
C {lab_pin.sym} 540 1300 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 420 1480 0 1 {name=l133 lab=gate_n}
C {lab_pin.sym} 420 1600 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 360 1540 0 0 {name=l135 lab=pd_core}
C {lab_pin.sym} 540 1540 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1020 1240 0 1 {name=l137 lab=kick_pull}
C {lab_pin.sym} 1020 1360 0 1 {name=l138 lab=kick}
C {lab_pin.sym} 960 1300 0 0 {name=l139 lab=pd_core}
C {lab_pin.sym} 1140 1300 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1020 1480 0 1 {name=l141 lab=kick}
C {lab_pin.sym} 1020 1600 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 960 1540 0 0 {name=l143 lab=gate_n}
C {lab_pin.sym} 1140 1540 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1420 1480 0 1 {name=l145 lab=kick}
C {lab_pin.sym} 1420 1600 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1360 1540 0 0 {name=l147 lab=pd_core}
C {lab_pin.sym} 1540 1540 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1820 1480 0 1 {name=l149 lab=gate_p}
C {lab_pin.sym} 1820 1600 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1760 1540 0 0 {name=l151 lab=kick}
C {lab_pin.sym} 1940 1540 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2220 1480 0 1 {name=l153 lab=cascode_p}
C {lab_pin.sym} 2220 1600 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2160 1540 0 0 {name=l155 lab=kick}
C {lab_pin.sym} 2340 1540 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 20 1890 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 20 2010 0 1 {name=l158 lab=canary}
C {lab_pin.sym} -40 1950 0 0 {name=l159 lab=canary}
C {lab_pin.sym} 140 1950 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} -40 2190 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 0 2130 0 1 {name=l162 lab=canary}
C {lab_pin.sym} 0 2250 0 1 {name=l163 lab=canary_n}
C {lab_pin.sym} 20 2370 0 1 {name=l164 lab=canary_n}
C {lab_pin.sym} 20 2490 0 1 {name=l165 lab=vss}
C {lab_pin.sym} -40 2430 0 0 {name=l166 lab=gate_n}
C {lab_pin.sym} 140 2430 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 420 1890 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 420 2010 0 1 {name=l169 lab=compare}
C {lab_pin.sym} 360 1950 0 0 {name=l170 lab=canary}
C {lab_pin.sym} 540 1950 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 420 2130 0 1 {name=l172 lab=compare}
C {lab_pin.sym} 420 2250 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 360 2190 0 0 {name=l174 lab=gate_n}
C {lab_pin.sym} 540 2190 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 820 2130 0 1 {name=l176 lab=compare}
C {lab_pin.sym} 820 2250 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 760 2190 0 0 {name=l178 lab=pd_core}
C {lab_pin.sym} 940 2190 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2220 2130 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 2220 2250 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 2160 2190 0 0 {name=l182 lab=timer}
C {lab_pin.sym} 2340 2190 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1420 2130 0 1 {name=l184 lab=compare}
C {lab_pin.sym} 1420 2250 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1360 2190 0 0 {name=l186 lab=kick}
C {lab_pin.sym} 1540 2190 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1820 1890 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1820 2010 0 1 {name=l189 lab=timer}
C {lab_pin.sym} 1760 1950 0 0 {name=l190 lab=headroom}
C {lab_pin.sym} 1940 1950 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1820 2130 0 1 {name=l192 lab=timer}
C {lab_pin.sym} 1820 2250 0 1 {name=l193 lab=discharge1}
C {lab_pin.sym} 1760 2190 0 0 {name=l194 lab=gate_n}
C {lab_pin.sym} 1940 2190 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2620 1890 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 2620 2010 0 1 {name=l197 lab=timer_b}
C {lab_pin.sym} 2560 1950 0 0 {name=l198 lab=timer}
C {lab_pin.sym} 2740 1950 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2620 2130 0 1 {name=l200 lab=timer_b}
C {lab_pin.sym} 2620 2250 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2560 2190 0 0 {name=l202 lab=timer}
C {lab_pin.sym} 2740 2190 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3020 1890 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 3020 2010 0 1 {name=l205 lab=fast}
C {lab_pin.sym} 2960 1950 0 0 {name=l206 lab=timer_b}
C {lab_pin.sym} 3140 1950 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 3020 2130 0 1 {name=l208 lab=fast}
C {lab_pin.sym} 3020 2250 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2960 2190 0 0 {name=l210 lab=timer_b}
C {lab_pin.sym} 3140 2190 0 1 {name=l211 lab=vss}
N 1020 1150 1140 1150 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1150 0 0 {name=St
W=0.42
L=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {lab_pin.sym} 1020 1120 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 1020 1180 0 1 {name=l301 lab=kick_pull}
C {lab_pin.sym} 980 1150 0 0 {name=l302 lab=pd_core}
C {lab_pin.sym} 1140 1150 0 1 {name=l303 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=Mb
W=2.5
L=2
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
ad=0.725
as=0.725
pd=5.58
ps=5.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {lab_pin.sym} 2020 700 0 1 {name=l310 lab=sink_bias}
C {lab_pin.sym} 2020 820 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1960 760 0 0 {name=l312 lab=gate_n}
C {lab_pin.sym} 2140 760 0 1 {name=l313 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2670 0 0 {name=StarvedP
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 400 2910 0 0 {name=StarvedN
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 800 2670 0 0 {name=HeadroomP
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
C {sky130_fd_pr/nfet_01v8.sym} 800 2910 0 0 {name=HeadroomN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2430 0 0 {name=Td2
W=2.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.725
as=0.725
pd=5.58
ps=5.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2670 0 0 {name=Td3
W=2.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad=0.725
as=0.725
pd=5.58
ps=5.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {lab_pin.sym} 420 2610 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 420 2730 0 1 {name=l315 lab=starved}
C {lab_pin.sym} 360 2670 0 0 {name=l316 lab=compare}
C {lab_pin.sym} 540 2670 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 420 2850 0 1 {name=l318 lab=starved}
C {lab_pin.sym} 420 2970 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 360 2910 0 0 {name=l320 lab=compare}
C {lab_pin.sym} 540 2910 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 820 2610 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 820 2730 0 1 {name=l323 lab=headroom}
C {lab_pin.sym} 760 2670 0 0 {name=l324 lab=starved}
C {lab_pin.sym} 940 2670 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 820 2850 0 1 {name=l326 lab=headroom}
C {lab_pin.sym} 820 2970 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 760 2910 0 0 {name=l328 lab=starved}
C {lab_pin.sym} 940 2910 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 1820 2370 0 1 {name=l330 lab=discharge1}
C {lab_pin.sym} 1820 2490 0 1 {name=l331 lab=discharge2}
C {lab_pin.sym} 1760 2430 0 0 {name=l332 lab=gate_n}
C {lab_pin.sym} 1940 2430 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 1820 2610 0 1 {name=l334 lab=discharge2}
C {lab_pin.sym} 1820 2730 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1760 2670 0 0 {name=l336 lab=gate_n}
C {lab_pin.sym} 1940 2670 0 1 {name=l337 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2670 0 0 {name=KeepMirror
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult"}
C {sky130_fd_pr/pfet_01v8.sym} 0 2910 0 0 {name=KeepSwitch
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
C {lab_pin.sym} 20 2610 0 1 {name=l338 lab=vdd}
C {lab_pin.sym} 20 2730 0 1 {name=l339 lab=keep}
C {lab_pin.sym} -40 2670 0 0 {name=l340 lab=canary}
C {lab_pin.sym} 140 2670 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 20 2850 0 1 {name=l342 lab=keep}
C {lab_pin.sym} 20 2970 0 1 {name=l343 lab=compare}
C {lab_pin.sym} -40 2910 0 0 {name=l344 lab=fast}
C {lab_pin.sym} 140 2910 0 1 {name=l345 lab=vdd}
