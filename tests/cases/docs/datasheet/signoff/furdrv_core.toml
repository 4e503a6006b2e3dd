# written by hand
include = "signoff/furdrv_core.limits.toml"

[library]
cells = ["furdrv_core"]
layout = "build/gds/{cell}.gds"
