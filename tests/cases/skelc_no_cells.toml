# A configuration with no cells list, which build must refuse.
include = "signoff/skelc.limits.toml"

[library]
layout = "build/mag/{cell}.mag"
