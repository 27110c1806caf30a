# ----------------------------------------------------------------------------
# not_toml.toml    text that is not TOML
# ----------------------------------------------------------------------------

name = "broken
sites = [3
