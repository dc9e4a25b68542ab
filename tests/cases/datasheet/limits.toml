kind = "models"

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

[[spec]]
name = "gain_corners"
figure = "ac.gain_db"
min = 58
max = 62
unit = "dB"
about = "Midband gain at 1 kHz, every corner"

[[spec]]
name = "f_hp"
figure = "ac.f_hp_hz"
max = 250
unit = "Hz"
about = "High-pass corner (-3 dB)"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 58
unit = "dB"
about = "Channel CMRR at 1 kHz, worst of the mismatch samples at 27 C"
samples = 2

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "Model midband gain against the transistors, absolute difference"
