# crossings.toml  one crossing, and the corner that the ci plan takes
[[corner]]
name    = "ff_hot"
temp    = 85

[[corner]]
name    = "ss_hot_low_res"
temp    = 85
res     = "low"
