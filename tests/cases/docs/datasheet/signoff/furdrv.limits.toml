# written by hand: two corners and seven rows of the limits
kind = "models"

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
name = "settling"
figure = "settle.error_uv"
max = 390
unit = "uV"
about = "differential error at 250 ns (extracted core)"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 150
unit = "uV rms"
about = "differential noise on the sampling capacitor (extracted core)"

[[spec]]
name = "offset_trimmed"
figure = "trim.offset_uv"
max = 200
unit = "uV"
samples = 3
corners = ["tt"]
about = "input-referred offset after the trim search"

[[spec]]
name = "trim_range"
figure = "trim.range_mv"
min = 7
unit = "mV"
corners = ["tt"]
about = "smaller of the two reaches of the trim DAC"

[[spec]]
name = "thd_stretch"
figure = "thd.thd_dbc"
max = -84
unit = "dBc"
corners = ["tt"]
stretch = true
about = "stretch: THD at typical"

[[spec]]
name = "sndr_model"
figure = "model.sndr_db"
min = 68
unit = "dB"
about = "model: SNDR of the discrete-time model"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 1.5
unit = "mA"
about = "VDD current in track"
