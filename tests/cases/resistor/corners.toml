# corners.toml  two corners among other tables
kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

# A row's own temperatures are no corner's
[[spec]]
name   = "untrimmed"
figure = "dc.error_pct"
at     = {temp = [0, 27, 85]}

[[corner]]
name    = "ss_cold"
process = "ss"
temp    = 0
res     = "high"
