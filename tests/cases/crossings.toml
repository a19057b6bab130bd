kind = "models"
kit = "sky130"

[models]
no_liberty = "a test case of the crossings page"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.98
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
name = "ac"
deck = "benches/ac.spice"

[[bench]]
name = "startup"
deck = "benches/startup.spice"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "s11"
figure = "ac.s11_db"
max = -7
unit = "dB"

[[spec]]
name = "step"
figure = "ac.step_db"
min = 8
max = 12
unit = "dB"

[[spec]]
name = "startup"
figure = "startup.core_ma"
min = 2
unit = "mA"
