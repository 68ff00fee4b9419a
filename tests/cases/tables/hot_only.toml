# ---------------------------------------------------------------------------
# hot_only.toml  a specification without a typical corner
# ---------------------------------------------------------------------------

[[corner]]
name    = "hot"
vdd     = 1.62
