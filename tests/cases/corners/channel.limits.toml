kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.6
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "gain_typ"
figure = "ac.gain_db"
min = 59
max = 61
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 50
