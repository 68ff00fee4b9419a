# ---------------------------------------------------------------------------
# cells.tcl  density test cases as a cell list
# ---------------------------------------------------------------------------

set cells {
    {pair    -name unit_pair   -type nfet -w 2 -l 0.5 -fingers 2}
    {tile    -name unit_tiles  -cell unit_pair -columns 3}
    {cascode -name unit_stack  -type nfet -w 2 -l 1 -lc 0.5 -fingers 1 -outputs 1}
}
