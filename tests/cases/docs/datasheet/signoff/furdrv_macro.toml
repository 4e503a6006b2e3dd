# written by hand: the whole macro's own rows at the same two corners
kind = "analog"
kit = "sky130"

[[cell]]
name = "furdrv"
layout = "build/gds/furdrv.gds"
lef = "build/lef/furdrv.lef"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.7
temp = 85

[[spec]]
name = "settling_macro"
figure = "settle.error_uv"
max = 390
unit = "uV"
about = "differential error at 250 ns (extracted macro)"

[[spec]]
name = "noise_macro"
figure = "noise.vn_uv"
max = 150
unit = "uV rms"
about = "differential noise on the sampling capacitor (extracted macro)"
