# ---------------------------------------------------------------------------
# limits.toml  two corners for the table tests
# ---------------------------------------------------------------------------

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "hot"   # the second corner
process = "ss"
vdd     = 1.62
temp    = 85

[[spec]]
name   = "pair_offset"
figure = "pair.offset_uv"
max    = 200
