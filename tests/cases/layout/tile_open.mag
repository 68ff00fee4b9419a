magic
tech sky130A
timestamp 1798082079
<< checkpaint >>
rect -730 -715 2390 815
use tile_open_unit  tile_open_unit_0
timestamp 1798082079
transform 1 0 0 0 1 0
box -100 -85 850 185
use tile_open_unit  tile_open_unit_1
timestamp 1798082079
transform 1 0 910 0 1 0
box -100 -85 850 185
<< properties >>
string drawn_by tests/cases/layout/tile_open.tcl
<< end >>
