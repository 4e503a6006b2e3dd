# written by hand: the core from its layout, one row of the configuration's own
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
