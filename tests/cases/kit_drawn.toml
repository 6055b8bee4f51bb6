# Two drawn cells, as in the [[cell]] entries of the sign-off configuration
[[cell]]
name      = "pfd"
layout    = "build/gds/pfd.gds"
extracted = "build/pex/pfd.spice"

[[cell]]
name      = "cp"
layout    = "build/gds/cp.gds"
extracted = "build/pex/cp.spice"
