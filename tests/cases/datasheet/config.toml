include = "limits.toml"

[[cell]]
name = "dtc"
layout = "dtc.mag"
