# written by hand: the core's one row
[[corner]]
name = "tt"

[[corner]]
name = "slow_hot"

[[spec]]
name = "pm_common_mode_core"
figure = "stb_cm.pm_deg"
min = 45
unit = "deg"
about = "common-mode loop phase margin of the extracted core"
