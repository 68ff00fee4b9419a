magic
tech sky130A
timestamp 1798082079
<< checkpaint >>
rect -730 -715 1480 815
<< nmos >>
rect 0 0 50 100
rect 140 0 190 100
rect 280 0 330 100
rect 420 0 470 100
rect 560 0 610 100
rect 700 0 750 100
<< ndiff >>
rect -30 0 0 100
rect 50 0 80 100
rect 110 0 140 100
rect 190 0 220 100
rect 250 0 280 100
rect 330 0 360 100
rect 390 0 420 100
rect 470 0 500 100
rect 530 0 560 100
rect 610 0 640 100
rect 670 0 700 100
rect 750 0 780 100
<< psubdiff >>
rect -100 145 850 185
rect -100 -45 -60 145
rect 810 -45 850 145
rect -100 -85 850 -45
<< poly >>
rect 0 100 50 115
rect 140 100 190 115
rect 280 100 330 115
rect 420 100 470 115
rect 560 100 610 115
rect 700 100 750 115
rect 0 -15 50 0
rect 140 -15 190 0
rect 280 -15 330 0
rect 420 -15 470 0
rect 560 -15 610 0
rect 700 -15 750 0
<< labels >>
rlabel ndiff -30 45 -20 55 0 source_a
port 1 nsew
rlabel ndiff 70 45 80 55 0 source_a
port 1 nsew
rlabel poly 0 100 50 115 0 source_a
port 1 nsew
rlabel ndiff 110 45 120 55 0 source_a
port 1 nsew
rlabel ndiff 210 45 220 55 0 drain_a
port 2 nsew
rlabel poly 140 100 190 115 0 gate_a
port 3 nsew
rlabel ndiff 250 45 260 55 0 source_b
port 4 nsew
rlabel ndiff 350 45 360 55 0 drain_b
port 5 nsew
rlabel poly 280 100 330 115 0 gate_b
port 6 nsew
rlabel ndiff 390 45 400 55 0 source_b
port 4 nsew
rlabel ndiff 490 45 500 55 0 drain_b
port 5 nsew
rlabel poly 420 100 470 115 0 gate_b
port 6 nsew
rlabel ndiff 530 45 540 55 0 source_a
port 1 nsew
rlabel ndiff 630 45 640 55 0 drain_a
port 2 nsew
rlabel poly 560 100 610 115 0 gate_a
port 3 nsew
rlabel ndiff 670 45 680 55 0 source_a
port 1 nsew
rlabel ndiff 770 45 780 55 0 source_a
port 1 nsew
rlabel poly 700 100 750 115 0 source_a
port 1 nsew
<< properties >>
string drawn_by tests/cases/layout/pair_clean.tcl
<< end >>
