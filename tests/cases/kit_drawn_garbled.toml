# A drawn cell with its layout but no extracted netlist
[[cell]]
name   = "pfd"
layout = "build/gds/pfd.gds"
