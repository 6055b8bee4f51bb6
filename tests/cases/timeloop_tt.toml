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

# ------------------------------------------------------------------ pump and clamp
# Currents into vctrl, source positive, on a 40 mV sweep
pump_v         = { run = "tests/logic/loop_figures.py --pump, development run at tt on the extracted pump", values = [0.00, 0.04, 0.08, 0.12, 0.16, 0.20, 0.24, 0.28, 0.32, 0.36, 0.40, 0.44, 0.48, 0.52, 0.56, 0.60, 0.64, 0.68, 0.72, 0.76, 0.80, 0.84, 0.88, 0.92, 0.96, 1.00, 1.04, 1.08, 1.12, 1.16, 1.20, 1.24, 1.28, 1.32, 1.36, 1.40, 1.44, 1.48, 1.52, 1.56, 1.60, 1.64, 1.68, 1.72, 1.76, 1.80] }
pump_source_ua = { run = "tests/logic/loop_figures.py --pump, development run at tt on the extracted pump", values = [21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.95, 21.95, 21.95, 21.95, 21.94, 21.93, 21.93, 21.91, 21.89, 21.81, 21.65, 21.35, 20.81, 19.91, 18.56, 16.70, 14.32, 11.44, 8.08, 4.26, -0.00] }
pump_sink_ua   = { run = "tests/logic/loop_figures.py --pump, development run at tt on the extracted pump", values = [0.00, -4.84, -9.06, -12.63, -15.54, -17.80, -19.44, -20.54, -21.20, -21.55, -21.71, -21.79, -21.83, -21.87, -21.89, -21.90, -21.92, -21.93, -21.94, -21.95, -21.96, -21.96, -21.97, -21.97, -21.97, -21.97, -21.97, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99] }

# Clamp alone, the difference of sweeps with and without it
clamp_ua       = { run = "tests/logic/loop_figures.py --pump, development run at tt on the extracted pump and the clamp's schematic of commit a77fef0", values = [39.83, 39.82, 39.80, 39.78, 39.76, 39.74, 39.72, 39.70, 39.66, 39.60, 39.47, 39.16, 38.45, 36.77, 31.37, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, -0.00, -21.90, -61.73, -63.53, -64.34, -64.78, -65.08, -65.30, -65.48, -65.63, -65.75, -65.86, -65.97, -66.06, -66.15, -66.23, -66.31, -66.38, -66.45, -66.51, -66.57, -66.63] }

# ------------------------------------------------------------------ ring stops
# Every band stopped at the pump window's slow end and ran three quarters of
# the way up. The bench found no stop at the fast end.
stops_slow_v = { run = "bands bench, sign-off run of commit 6de7ee9 at tt, extracted ring", values = [1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440] }
stops_fast_v = { run = "bands bench, sign-off run of commit 6de7ee9 at tt, extracted ring", values = [] }
