# a small configuration for the tests of doc/datasheet.py
[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "model"
command = "python3 model/ldo_model.py noise"

[[spec]]
name = "noise"
figure = "noise.vout_uvrms"
max = 80
unit = "uVrms"
about = "integrated output noise 10 Hz to 100 kHz at 1 mA"
at = {temp = [-20, 27]}

[[spec]]
name = "noise_stretch"
figure = "noise.vout_uvrms"
max = 30
unit = "uVrms"
about = "stretch goal for the integrated output noise"
at = {temp = [-20, 27]}
stretch = true

[[spec]]
name = "model_noise"
figure = "model.noise_error_pct"
max = 15
unit = "%"
about = "|model - ngspice .noise| over the .noise figure"
