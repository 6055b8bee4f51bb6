# ==============================================================================
# timeloop_ss.toml   Loop figures of the slow corner
# ==============================================================================
corner = "ss"

f_ref_mhz                = { value = 50.0,   run = "the specification's reference frequency" }
fastest_mhz              = { value = 1174.4, run = "tests/logic/loop_figures.py, development run at ss on the schematic, band 0 at the hold voltage" }
slowest_mhz              = { value = 367.9,  run = "tests/logic/loop_figures.py, development run at ss on the schematic, band 15 at the hold voltage" }
kvco_per_n_fastest_mhz_v = { value = 94.4,   run = "tests/logic/loop_figures.py, development run at ss on the schematic, band 0, 50 mV either side of the hold voltage" }
kvco_per_n_slowest_mhz_v = { value = 115.7,  run = "tests/logic/loop_figures.py, development run at ss on the schematic, band 15, 50 mV either side of the hold voltage" }
hold_v                   = { value = 0.8115, run = "tests/logic/loop_figures.py, development run at ss on the schematic, pump's hold path" }
window_low_v             = { value = 0.280,  run = "tests/logic/loop_figures.py, development run at ss on the schematic, both pump currents within 5 %" }
window_high_v            = { value = 1.440,  run = "tests/logic/loop_figures.py, development run at ss on the schematic, both pump currents within 5 %" }
icp_ua                   = { value = 17.67,  run = "tests/logic/loop_figures.py, development run at ss on the schematic, mean of up and dn at mid window" }
r_kohm                   = { value = 5.307,  run = "tests/logic/loop_figures.py, development run at ss on the schematic, filter bench" }
c1_pf                    = { value = 785.4,  run = "tests/logic/loop_figures.py, development run at ss on the schematic, filter bench" }
c2_pf                    = { value = 7.038,  run = "tests/logic/loop_figures.py, development run at ss on the schematic, filter bench" }
