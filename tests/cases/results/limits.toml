[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 1000
unit = "us"

[[spec]]
name = "output_noise"
figure = "noise.noise_na"
max = 0.6
unit = "nA"

[[spec]]
name = "supply_shift"
figure = "supply_shift.shift_pct"
max = 2
stretch = true
