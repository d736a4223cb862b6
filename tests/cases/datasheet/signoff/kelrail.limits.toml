# Two corners and a few rows for the error budget and datasheet tests

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "offset_mid"
figure = "offset.vos_mv"
min = -9
max = 9
unit = "mV"
about = "Offset at mid-supply"

[[spec]]
name = "gain"
figure = "ac_open.gain_db"
min = 70
unit = "dB"
about = "Open-loop gain"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 55
unit = "dB"
stretch = true
about = "PSRR at 10 kHz"

[[spec]]
name = "model_ugf"
figure = "model.ugf_mhz"
min = 5
unit = "MHz"
about = "UGF of the model"
