# ==============================================================================
# timeloop_tt.toml   Loop figures of the typical corner
# ==============================================================================
corner = "tt"

f_ref_mhz                = { value = 50.0,   run = "the specification's reference frequency" }
fastest_mhz              = { value = 1761.9, run = "tests/logic/loop_figures.py, development run at tt on the schematic, band 0 at the hold voltage" }
slowest_mhz              = { value = 576.8,  run = "tests/logic/loop_figures.py, development run at tt on the schematic, band 15 at the hold voltage" }
kvco_per_n_fastest_mhz_v = { value = 90.9,   run = "tests/logic/loop_figures.py, development run at tt on the schematic, band 0, 50 mV either side of the hold voltage" }
kvco_per_n_slowest_mhz_v = { value = 110.3,  run = "tests/logic/loop_figures.py, development run at tt on the schematic, band 15, 50 mV either side of the hold voltage" }
hold_v                   = { value = 0.8203, run = "tests/logic/loop_figures.py, development run at tt on the schematic, pump's hold path" }
window_low_v             = { value = 0.260,  run = "tests/logic/loop_figures.py, development run at tt on the schematic, both pump currents within 5 %" }
window_high_v            = { value = 1.530,  run = "tests/logic/loop_figures.py, development run at tt on the schematic, both pump currents within 5 %" }
icp_ua                   = { value = 21.96,  run = "tests/logic/loop_figures.py, development run at tt on the schematic, mean of up and dn at mid window" }
r_kohm                   = { value = 4.499,  run = "tests/logic/loop_figures.py, development run at tt on the schematic, filter bench" }
c1_pf                    = { value = 700,    run = "tests/logic/loop_figures.py, development run at tt on the schematic, filter bench" }
c2_pf                    = { value = 6.271,  run = "tests/logic/loop_figures.py, development run at tt on the schematic, filter bench" }
