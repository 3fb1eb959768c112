kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 105

[[spec]]
name = "tia_bandwidth"
figure = "tia_ac.bw_ghz"
cell = "tia"
min = 1.8
unit = "GHz"

[[spec]]
name = "chain_gain"
figure = "chain_ac.gain_dbohm"
min = 80
unit = "dBohm"

[[spec]]
name = "chain_peaking"
figure = "chain_ac.peaking_db"
max = 1.5
unit = "dB"

[[spec]]
name = "eye_opening"
figure = "link.eye_mv"
min = 140
unit = "mV"

[[spec]]
name = "power"
figure = "link.power_mw"
max = 30
unit = "mW"
corners = ["typ"]

[[spec]]
name = "function"
figure = "link.bit_errors"
max = 0

[[spec]]
name = "offset_after_trim"
figure = "trim.offset_after_mv"
max = 10
unit = "mV"
samples = 3

[[spec]]
name = "offset_before_trim"
figure = "trim.offset_before_mv"
unit = "mV"
samples = 3
stretch = true

[[spec]]
name = "noise"
figure = "noise.inoise_ua"
max = 1.0
unit = "uA"
corners = ["slow_hot"]

[[spec]]
name = "model_eye"
figure = "model.eye_mv"
min = 140
unit = "mV"

[[spec]]
name = "ber_stretch"
figure = "model.ber"
max = 1e-12
stretch = true
