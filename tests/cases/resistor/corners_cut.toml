# corners_cut.toml  a corner whose temperature is cut
[[corner]]
name    = "tt"
temp    = 2x7
