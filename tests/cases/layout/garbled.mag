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
rect 140 -15 1