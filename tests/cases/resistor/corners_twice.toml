# corners_twice.toml  one corner named twice
[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "tt"
temp = 0
