# Made-up crossing configuration for the collector's tests
include = "limits.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "loop"
deck = "loop.sp"
