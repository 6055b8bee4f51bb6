# ==============================================================================
# timeloop_ff.toml   Loop figures of the fast corner
# ==============================================================================
corner = "ff"

f_ref_mhz                = { value = 50.0,   run = "the specification's reference frequency" }
fastest_mhz              = { value = 2913.3, run = "tests/logic/loop_figures.py, development run at ff on the schematic, band 0 at the hold voltage" }
slowest_mhz              = { value = 986.5,  run = "tests/logic/loop_figures.py, development run at ff on the schematic, band 15 at the hold voltage" }
kvco_per_n_fastest_mhz_v = { value = 84.2,   run = "tests/logic/loop_figures.py, development run at ff on the schematic, band 0, 50 mV either side of the hold voltage" }
kvco_per_n_slowest_mhz_v = { value = 103.9,  run = "tests/logic/loop_figures.py, development run at ff on the schematic, band 15, 50 mV either side of the hold voltage" }
hold_v                   = { value = 0.8343, run = "tests/logic/loop_figures.py, development run at ff on the schematic, pump's hold path" }
window_low_v             = { value = 0.230,  run = "tests/logic/loop_figures.py, development run at ff on the schematic, both pump currents within 5 %" }
window_high_v            = { value = 1.620,  run = "tests/logic/loop_figures.py, development run at ff on the schematic, both pump currents within 5 %" }
icp_ua                   = { value = 27.53,  run = "tests/logic/loop_figures.py, development run at ff on the schematic, mean of up and dn at mid window" }
r_kohm                   = { value = 3.765,  run = "tests/logic/loop_figures.py, development run at ff on the schematic, filter bench" }
c1_pf                    = { value = 619.1,  run = "tests/logic/loop_figures.py, development run at ff on the schematic, filter bench" }
c2_pf                    = { value = 5.546,  run = "tests/logic/loop_figures.py, development run at ff on the schematic, filter bench" }
