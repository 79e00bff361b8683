include = "datasheet_limits.toml"

[[spec]]
name = "ring_floor"
figure = "ring.floor_ghz"
min = 1.0
unit = "GHz"
