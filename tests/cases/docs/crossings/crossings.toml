# written by hand: two rows of a crossings configuration
[[spec]]
name = "settling"
figure = "settle.error_uv"
max = 390
unit = "uV"

[[spec]]
name = "pm_differential"
figure = "stb_dm.pm_deg"
min = 60
unit = "deg"
