# a corner table that is not TOML
[[corner]]
name = "tt_025C_1v80
