* sigma test case, the lines of a sampled pair deck that sigma.tcl reads
.option seed=1
.param MC_MM_SWITCH=0
