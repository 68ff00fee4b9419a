# corners_none.toml  tables, none of them a corner
[[spec]]
name = "nominal"
