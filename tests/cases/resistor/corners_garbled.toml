# corners_garbled.toml  a corner line without its equals sign
[[corner]]
name    = "tt"
temp    27
