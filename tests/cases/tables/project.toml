[[spec]]
name   = "hold_coverage"
figure = "bands.hold_coverage_pct"
min    = 5
unit   = "%"
about  = "smaller margin at the hold voltage"
