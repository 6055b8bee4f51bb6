[[spec]]
name   = "range_low"
figure = "bands.lowest_mhz"
max    = 800
unit   = "MHz"
about  = "lowest frequency"

[[spec]]
name    = "static_phase_mismatch"
figure  = "pfdcp.static_error_ps"
max     = 150
unit    = "ps"
about   = "static phase error, every mismatch sample"
samples = 3

[[spec]]
name   = "pfd_one_shot"
figure = "pfdcp.one_shot_margin_mv"
min    = 0
unit   = "mV"
about  = "one-shot margin"
