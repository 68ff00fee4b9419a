# corners_no_temp.toml  a corner without its temperature
[[corner]]
name    = "tt"
vdd     = 1.80
