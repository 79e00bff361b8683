# Wire-load test configuration: two corners, a min row, a max row and a row at one corner
include = "tests/cases/wireload_limits.toml"

[[spec]]
name = "ring_floor"
figure = "ring.floor_ghz"
min = 1.0
unit = "GHz"
