kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 9
unit = "dB"
about = "Gain at 2.44 GHz"

[[spec]]
name = "match"
figure = "sp.s11_db"
max = -9
unit = "dB"
about = "Input match, worst from 2.400 to 2.4835 GHz, over the whole band of the receiver"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 2.0
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "agreement"
figure = "model.error_db"
max = 1.0
unit = "dB"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "gain_mismatch"
figure = "sp.gain_db"
min = 9
unit = "dB"
samples = 20

[[spec]]
name = "cold_gain"
figure = "sp.gain_db"
min = 10
unit = "dB"
corners = ["ss_cold"]
reason = "cold only"

[[spec]]
name = "power_stretch"
figure = "power.power_mw"
max = 1.0
unit = "mW"
corners = ["tt"]
stretch = true
reason = "typical only"
