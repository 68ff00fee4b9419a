# ---------------------------------------------------------------------------
# r9.toml  pair bench on the one-sided source tap variant
# ---------------------------------------------------------------------------

# Never run by signoff run. tests/unit/r9.test builds build/r9 with the
# variant of pair_nfet_small in place of the symmetric cell.
include = "signoff/primitives.limits.toml"

[library]
cells = [
    "pair_nfet_small",
    "pair_nfet_medium",
    "pair_nfet_large",
    "pair_pfet_small",
    "pair_pfet_medium",
    "pair_pfet_large",
    "pair_nfet_tiled",
    "pair_nfet_stacked",
    "pair_pfet_tiled",
    "pair_nfet_range_short",
    "pair_pfet_range_short",
    "pair_nfet_range_wide",
    "pair_pfet_range_rows",
    "pair_pfet_range_tiled",
    "pair_nfet_range_odd",
    "pair_pfet_range_odd",
    "mirror_nfet_small",
    "mirror_nfet_medium",
    "mirror_nfet_large",
    "mirror_pfet_small",
    "mirror_pfet_medium",
    "mirror_pfet_large",
    "mirror_pfet_fanout2",
    "mirror_pfet_fanout8",
    "mirror_nfet_tiled",
    "mirror_nfet_range_odd",
    "mirror_pfet_range_odd",
    "cascode_nfet_small",
    "cascode_nfet_medium",
    "cascode_nfet_large",
    "cascode_pfet_small",
    "cascode_pfet_medium",
    "cascode_pfet_large",
    "cascode_pfet_output",
    "cascode_nfet_reference",
    "cascode_pfet_reference",
    "cascode_nfet_output",
    "cascode_nfet_tiled",
    "cascode_pfet_row",
    "cascode_nfet_row",
    "cascode_nfet_range_short",
    "cascode_pfet_range_odd",
]
layout     = "build/r9/{cell}.mag"
schematic  = "build/r9/{cell}.spice"
mag_path   = ["build/r9"]
parasitics = "rc"

[[bench]]
name = "pair"
deck = "benches/pair.sp"
