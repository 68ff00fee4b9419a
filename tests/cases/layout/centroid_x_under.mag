magic
tech sky130A
magscale 1 2
timestamp 1798082079
<< checkpaint >>
rect -1460 -1430 3240 1630
<< nmos >>
rect 0 0 100 200
rect 280 49 380 151
rect 560 0 660 200
rect 842 2 942 198
rect 1120 0 1220 200
rect 1400 49 1500 151
rect 1680 0 1780 200
<< ndiff >>
rect -60 0 0 200
rect 100 0 160 200
rect 220 49 280 151
rect 380 49 440 151
rect 500 0 560 200
rect 660 0 720 200
rect 782 2 842 198
rect 942 2 1002 198
rect 1060 0 1120 200
rect 1220 0 1280 200
rect 1340 49 1400 151
rect 1500 49 1560 151
rect 1620 0 1680 200
rect 1780 0 1840 200
<< psubdiff >>
rect -200 290 1980 370
rect -200 -90 -120 290
rect 1900 -90 1980 290
rect -200 -170 1980 -90
<< poly >>
rect 0 200 100 230
rect 560 200 660 230
rect 280 151 380 181
rect 280 19 380 49
rect 842 198 942 228
rect 1120 200 1220 230
rect 1680 200 1780 230
rect 0 -30 100 0
rect 560 -30 660 0
rect 842 -28 942 2
rect 1400 151 1500 181
rect 1400 19 1500 49
rect 1120 -30 1220 0
rect 1680 -30 1780 0
<< labels >>
rlabel ndiff -60 90 -40 110 0 source_a
port 1 nsew
rlabel ndiff 140 90 160 110 0 source_a
port 1 nsew
rlabel poly 0 200 100 230 0 source_a
port 1 nsew
rlabel ndiff 220 90 240 110 0 source_b
port 2 nsew
rlabel ndiff 420 90 440 110 0 drain_b
port 3 nsew
rlabel poly 280 151 380 181 0 gate_b
port 4 nsew
rlabel ndiff 500 90 520 110 0 source_a
port 1 nsew
rlabel ndiff 700 90 720 110 0 drain_a
port 5 nsew
rlabel poly 560 200 660 230 0 gate_a
port 6 nsew
rlabel ndiff 782 90 802 110 0 source_b
port 2 nsew
rlabel ndiff 982 90 1002 110 0 drain_b
port 3 nsew
rlabel poly 842 198 942 228 0 gate_b
port 4 nsew
rlabel ndiff 1060 90 1080 110 0 source_a
port 1 nsew
rlabel ndiff 1260 90 1280 110 0 drain_a
port 5 nsew
rlabel poly 1120 200 1220 230 0 gate_a
port 6 nsew
rlabel ndiff 1340 90 1360 110 0 source_b
port 2 nsew
rlabel ndiff 1540 90 1560 110 0 drain_b
port 3 nsew
rlabel poly 1400 151 1500 181 0 gate_b
port 4 nsew
rlabel ndiff 1620 90 1640 110 0 source_a
port 1 nsew
rlabel ndiff 1820 90 1840 110 0 source_a
port 1 nsew
rlabel poly 1680 200 1780 230 0 source_a
port 1 nsew
<< properties >>
string drawn_by tests/cases/layout/centroid_x_under.tcl
<< end >>
