# ---------------------------------------------------------------------------
# unnamed.toml  a corner without its name
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
vdd     = 1.80

[[corner]]
process = "ss"
vdd     = 1.62
