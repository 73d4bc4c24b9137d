# Made-up locked part for the collector's tests
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "zin"
deck = "zin.sp"

[[spec]]
name = "zin_10meg"
figure = "zin.zin_ohm"
max = 40
unit = "ohm"

[[spec]]
name = "pm_loop"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "pm_loop_stretch"
figure = "loop.pm_deg"
min = 80
unit = "deg"
stretch = true
