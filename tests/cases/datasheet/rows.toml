[[spec]]
name = "gain"
figure = "sp.s21_db"
min = 9
unit = "dB"
about = "Gain"

[[spec]]
name = "noise"
figure = "noise.nf_db"
max = 5
unit = "dB"
about = "Noise"

[[spec]]
name = "spread"
figure = "sp.s21_db"
min = 9
unit = "dB"
samples = 3
about = "Gain over mismatch"

[[spec]]
name = "agreement"
figure = "model.s21_error_db"
max = 1
corners = ["tt"]
about = "Model"
