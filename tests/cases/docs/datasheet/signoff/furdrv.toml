# written by hand: the core from its layout, and rows of the configuration's own
include = "signoff/furdrv.limits.toml"

[library]
cells = ["furdrv_bias"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "furdrv_core"
layout = "build/gds/furdrv_core.gds"

[[spec]]
name = "startup_mismatch"
figure = "startup.cm_error_mv"
max = 10
unit = "mV"
samples = 2
corners = ["slow_hot"]
about = "output common-mode error after a start from VDD"

[[spec]]
name = "offset_untrimmed_sigma"
figure = "trim.offset_untrimmed_uv"
max = 1890
unit = "uV"
samples = 3
statistic = "sigma"
corners = ["tt"]
about = "sigma of the untrimmed offset over the mismatch samples"

[[spec]]
name = "off_current"
figure = "off_current.off_current_na"
max = 1000
unit = "nA"
about = "VDD pin with ENA low"

[[spec]]
name = "off_current_ibias_on"
figure = "off_current.off_current_ibias_on_na"
max = 1000
unit = "nA"
about = "as off_current, with the IBIAS source on"

[[spec]]
name = "wake_up"
figure = "wakeup.wake_us"
max = 10
unit = "us"
about = "from ENA rising to a settled output"
