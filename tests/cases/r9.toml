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
]
layout     = "build/r9/{cell}.mag"
schematic  = "build/r9/{cell}.spice"
mag_path   = ["build/r9"]
parasitics = "rc"

[[bench]]
name = "pair"
deck = "benches/pair.sp"
