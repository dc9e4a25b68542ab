kind = "models"
kit = "sky130"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 58
samples = 30

[[spec]]
name = "cmrr_stretch"
figure = "cmrr.cmrr_db"
min = 66
samples = 30
stretch = true

[[spec]]
name = "gain_typ"
figure = "tran.gain_db"
min = 59
max = 61
corners = ["tt"]

[[spec]]
name = "gain_corners"
figure = "tran.gain_db"
min = 58
max = 62

[[spec]]
name = "supply_current"
figure = "tran.idd_ua"
max = 180
corners = ["tt"]
