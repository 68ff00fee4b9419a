# ---------------------------------------------------------------------------
# primitives.tcl  primitive variants built and signed off
# ---------------------------------------------------------------------------

# Each entry is a generator call. The medium pairs are the ones the core of
# lombias takes: the 1:4 NMOS beta-multiplier pair and the W/L 40 PMOS pair.
# The range cells hold the short-length, many-dummy and odd-length corners
# of the option range, and no bench needs them. The PMOS mirror is also drawn at
# fan-outs 2 and 8 at its medium size for the sizing study. The medium cascode
# mirrors hold the block's sink and source branch devices. The block takes
# them as reference cells with one output and as rows of four outputs
# without reference side.

set cells {
    {pair    -name pair_nfet_small          -type nfet -w 1   -l 0.5   -fingers 2  -pattern ABBA}
    {pair    -name pair_nfet_medium         -type nfet -w 2.5 -l 2     -fingers 4  -ratio 4 -pattern BBABBBBABB}
    {pair    -name pair_nfet_large          -type nfet -w 4   -l 2     -fingers 8  -pattern ABBA}
    {pair    -name pair_pfet_small          -type pfet -w 1   -l 0.5   -fingers 2  -pattern ABBA}
    {pair    -name pair_pfet_medium         -type pfet -w 5   -l 1     -fingers 8  -pattern ABBA}
    {pair    -name pair_pfet_large          -type pfet -w 5   -l 2     -fingers 16 -pattern ABBA/BAAB}
    {tile    -name pair_nfet_tiled          -cell pair_nfet_small -columns 2}
    {tile    -name pair_nfet_stacked        -cell pair_nfet_small -columns 1 -rows 2}
    {tile    -name pair_pfet_tiled          -cell pair_pfet_small -columns 3 -rows 3}
    {pair    -name pair_nfet_range_short    -type nfet -w 1   -l 0.18  -fingers 2  -dummies 2 -pattern ABBA}
    {pair    -name pair_pfet_range_short    -type pfet -w 1   -l 0.15  -fingers 2  -dummies 2 -pattern ABBA}
    {pair    -name pair_nfet_range_wide     -type nfet -w 7.5 -l 0.18  -fingers 2  -dummies 2 -pattern ABBA}
    {pair    -name pair_pfet_range_rows     -type pfet -w 7.5 -l 0.15  -fingers 2  -dummies 3 -pattern AB/BA}
    {tile    -name pair_pfet_range_tiled    -cell pair_pfet_range_rows -columns 2}
    {pair    -name pair_nfet_range_odd      -type nfet -w 1   -l 0.175 -fingers 2  -pattern ABBA}
    {pair    -name pair_pfet_range_odd      -type pfet -w 1   -l 0.165 -fingers 2  -pattern ABBA}
    {mirror  -name mirror_nfet_small        -type nfet -w 1   -l 0.5   -fingers 2  -ratio 2 -outputs 2}
    {mirror  -name mirror_nfet_medium       -type nfet -w 4   -l 2     -fingers 4  -outputs 4}
    {mirror  -name mirror_nfet_large        -type nfet -w 8   -l 2     -fingers 8  -outputs 2}
    {mirror  -name mirror_pfet_small        -type pfet -w 1   -l 0.5   -fingers 2  -ratio 2 -outputs 2}
    {mirror  -name mirror_pfet_medium       -type pfet -w 5   -l 1     -fingers 4  -outputs 4}
    {mirror  -name mirror_pfet_large        -type pfet -w 8   -l 2     -fingers 8  -outputs 2}
    {mirror  -name mirror_pfet_fanout2      -type pfet -w 5   -l 1     -fingers 4  -outputs 2}
    {mirror  -name mirror_pfet_fanout8      -type pfet -w 5   -l 1     -fingers 4  -outputs 8}
    {tile    -name mirror_nfet_tiled        -cell mirror_nfet_small -columns 2 -rows 2}
    {mirror  -name mirror_nfet_range_odd    -type nfet -w 1   -l 0.435 -fingers 2  -ratio 2 -outputs 1}
    {mirror  -name mirror_pfet_range_odd    -type pfet -w 1   -l 0.165 -fingers 4  -outputs 3 -dummies 2}
    {cascode -name cascode_nfet_small       -type nfet -w 1   -l 1     -lc 0.5   -fingers 4  -outputs 2}
    {cascode -name cascode_nfet_medium      -type nfet -w 5   -l 2.5   -lc 0.5   -fingers 12 -outputs 4}
    {cascode -name cascode_nfet_large       -type nfet -w 5   -l 4     -lc 0.5   -fingers 16 -outputs 2}
    {cascode -name cascode_pfet_small       -type pfet -w 1   -l 1     -lc 0.5   -fingers 4  -outputs 2}
    {cascode -name cascode_pfet_medium      -type pfet -w 10  -l 2.4   -lc 0.6   -fingers 12 -outputs 4}
    {cascode -name cascode_pfet_large       -type pfet -w 10  -l 3     -lc 0.6   -fingers 16 -outputs 2}
    {cascode -name cascode_pfet_output      -type pfet -w 10  -l 2.4   -lc 0.6   -fingers 12 -outputs 1 -reference 0}
    {cascode -name cascode_nfet_reference   -type nfet -w 5   -l 2.5   -lc 0.5   -fingers 12 -outputs 1}
    {cascode -name cascode_pfet_reference   -type pfet -w 10  -l 2.4   -lc 0.6   -fingers 12 -outputs 1}
    {cascode -name cascode_nfet_output      -type nfet -w 5   -l 2.5   -lc 0.5   -fingers 12 -outputs 1 -reference 0}
    {tile    -name cascode_nfet_tiled       -cell cascode_nfet_small -columns 3 -rows 3}
    {tile    -name cascode_pfet_row         -cell cascode_pfet_output -columns 4}
    {tile    -name cascode_nfet_row         -cell cascode_nfet_output -columns 4}
    {cascode -name cascode_nfet_range_short -type nfet -w 1   -l 0.15  -lc 0.15  -fingers 4  -outputs 3 -dummies 2}
    {cascode -name cascode_pfet_range_odd   -type pfet -w 1   -l 0.165 -lc 0.175 -fingers 4  -outputs 1 -reference 0}
}
