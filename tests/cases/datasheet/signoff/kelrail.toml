include = "signoff/kelrail.limits.toml"

[library]
cells = ["bias", "input_core"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "input_core"
layout = "build/layout/input_core.gds"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "ac_open"
deck = "benches/ac_open.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "model"
command = "true"
cell = "input_core"

[[spec]]
name = "noise_resistor"
figure = "noise.res_noise_ratio"
min = 0.9
max = 1.1
about = "Lone resistor against 4kTR"

[[spec]]
name = "noise"
figure = "noise.noise_uv"
unit = "uV"
stretch = true
about = "Output noise"

[[spec]]
name = "settle_error"
figure = "step.err_1us_mv"
unit = "mV"
stretch = true
about = "Error 1 us after the slower edge"
at = {vdd = 1.62}
