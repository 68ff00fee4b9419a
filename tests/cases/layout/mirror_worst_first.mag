magic
tech sky130A
magscale 1 2
timestamp 1798082079
<< checkpaint >>
rect -1460 -1430 3520 1630
<< nmos >>
rect 0 0 100 200
rect 280 0 380 200
rect 561 0 661 200
rect 840 0 940 200
rect 1120 0 1220 200
rect 1400 0 1500 200
rect 1680 0 1780 200
rect 1960 0 2060 200
<< ndiff >>
rect -60 0 0 200
rect 100 0 160 200
rect 220 0 280 200
rect 380 0 440 200
rect 501 0 561 200
rect 661 0 721 200
rect 780 0 840 200
rect 940 0 1000 200
rect 1060 0 1120 200
rect 1220 0 1280 200
rect 1340 0 1400 200
rect 1500 0 1560 200
rect 1620 0 1680 200
rect 1780 0 1840 200
rect 1900 0 1960 200
rect 2060 0 2120 200
<< psubdiff >>
rect -200 290 2260 370
rect -200 -90 -120 290
rect 2180 -90 2260 290
rect -200 -170 2260 -90
<< poly >>
rect 0 200 100 230
rect 280 200 380 230
rect 561 200 661 230
rect 840 200 940 230
rect 1120 200 1220 230
rect 1400 200 1500 230
rect 1680 200 1780 230
rect 1960 200 2060 230
rect 0 -30 100 0
rect 280 -30 380 0
rect 561 -30 661 0
rect 840 -30 940 0
rect 1120 -30 1220 0
rect 1400 -30 1500 0
rect 1680 -30 1780 0
rect 1960 -30 2060 0
<< labels >>
rlabel ndiff -60 90 -40 110 0 source
port 1 nsew
rlabel ndiff 140 90 160 110 0 source
port 1 nsew
rlabel poly 0 200 100 230 0 source
port 1 nsew
rlabel ndiff 220 90 240 110 0 source
port 1 nsew
rlabel ndiff 420 90 440 110 0 input
port 2 nsew
rlabel poly 280 200 380 230 0 input
port 2 nsew
rlabel ndiff 501 90 521 110 0 source
port 1 nsew
rlabel ndiff 701 90 721 110 0 output_1
port 3 nsew
rlabel poly 561 200 661 230 0 input
port 2 nsew
rlabel ndiff 780 90 800 110 0 source
port 1 nsew
rlabel ndiff 980 90 1000 110 0 output_2
port 4 nsew
rlabel poly 840 200 940 230 0 input
port 2 nsew
rlabel ndiff 1060 90 1080 110 0 source
port 1 nsew
rlabel ndiff 1260 90 1280 110 0 output_2
port 4 nsew
rlabel poly 1120 200 1220 230 0 input
port 2 nsew
rlabel ndiff 1340 90 1360 110 0 source
port 1 nsew
rlabel ndiff 1540 90 1560 110 0 output_1
port 3 nsew
rlabel poly 1400 200 1500 230 0 input
port 2 nsew
rlabel ndiff 1620 90 1640 110 0 source
port 1 nsew
rlabel ndiff 1820 90 1840 110 0 input
port 2 nsew
rlabel poly 1680 200 1780 230 0 input
port 2 nsew
rlabel ndiff 1900 90 1920 110 0 source
port 1 nsew
rlabel ndiff 2100 90 2120 110 0 source
port 1 nsew
rlabel poly 1960 200 2060 230 0 source
port 1 nsew
<< properties >>
string drawn_by tests/cases/layout/mirror_worst_first.tcl
<< end >>
