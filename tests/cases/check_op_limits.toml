kind = "models"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"

[[spec]]
name = "wake"
figure = "wake.t_wake_us"
max = 10
