# ---------------------------------------------------------------------------
# primitives.tcl  primitive variants built and signed off
# ---------------------------------------------------------------------------

# Each entry is a generator call. The medium sizes are the ones the core of
# lombias takes: the 1:4 NMOS beta-multiplier pair and the W/L 40 PMOS pair.

set cells {
    {pair -name pair_nfet_small  -type nfet -w 1   -l 0.5 -fingers 2 -pattern ABBA}
    {pair -name pair_nfet_medium -type nfet -w 2.5 -l 2   -fingers 4 -ratio 4 -pattern BBABBBBABB}
    {pair -name pair_nfet_large  -type nfet -w 4   -l 2   -fingers 8 -pattern ABBA/BAAB}
    {pair -name pair_pfet_small  -type pfet -w 1   -l 0.5 -fingers 2 -pattern ABBA}
    {pair -name pair_pfet_medium -type pfet -w 5   -l 1   -fingers 8 -pattern ABBA/BAAB}
    {pair -name pair_pfet_large  -type pfet -w 5   -l 2   -fingers 16 -pattern ABBA/BAAB}
    {tile -name pair_nfet_tiled  -cell pair_nfet_small -columns 2}
}
