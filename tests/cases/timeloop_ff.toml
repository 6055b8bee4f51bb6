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

# ------------------------------------------------------------------ pump and clamp
# Currents into vctrl, source positive, on a 40 mV sweep
pump_v         = { run = "tests/logic/loop_figures.py --pump, development run at ff on the extracted pump", values = [0.00, 0.04, 0.08, 0.12, 0.16, 0.20, 0.24, 0.28, 0.32, 0.36, 0.40, 0.44, 0.48, 0.52, 0.56, 0.60, 0.64, 0.68, 0.72, 0.76, 0.80, 0.84, 0.88, 0.92, 0.96, 1.00, 1.04, 1.08, 1.12, 1.16, 1.20, 1.24, 1.28, 1.32, 1.36, 1.40, 1.44, 1.48, 1.52, 1.56, 1.60, 1.64, 1.68, 1.72, 1.76, 1.80, 1.84, 1.88] }
pump_source_ua = { run = "tests/logic/loop_figures.py --pump, development run at ff on the extracted pump", values = [27.53, 27.53, 27.53, 27.53, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.50, 27.50, 27.50, 27.50, 27.50, 27.49, 27.49, 27.49, 27.49, 27.48, 27.48, 27.47, 27.47, 27.46, 27.45, 27.44, 27.43, 27.41, 27.39, 27.37, 27.32, 27.18, 26.89, 26.29, 25.26, 23.68, 21.47, 18.64, 15.18, 11.13, 6.51, 1.37] }
pump_sink_ua   = { run = "tests/logic/loop_figures.py --pump, development run at ff on the extracted pump", values = [0.00, -6.82, -12.65, -17.43, -21.16, -23.83, -25.55, -26.47, -26.88, -27.07, -27.17, -27.24, -27.30, -27.34, -27.38, -27.41, -27.44, -27.46, -27.48, -27.50, -27.52, -27.54, -27.55, -27.56, -27.57, -27.57, -27.58, -27.58, -27.58, -27.59, -27.59, -27.59, -27.59, -27.60, -27.60, -27.60, -27.60, -27.61, -27.61, -27.61, -27.61, -27.61, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62] }

# Clamp alone, the difference of sweeps with and without it
clamp_ua       = { run = "tests/logic/loop_figures.py --pump, development run at ff on the extracted pump and the clamp's schematic of commit a77fef0", values = [51.36, 51.34, 51.32, 51.30, 51.28, 51.26, 51.23, 51.21, 51.18, 51.14, 51.07, 50.89, 50.39, 49.03, 45.03, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, -0.00, -0.00, -67.79, -97.47, -99.45, -100.38, -100.93, -101.38, -101.64, -101.89, -102.08, -102.28, -102.45, -102.59, -102.73, -102.86, -102.98, -103.09, -103.20, -103.30, -103.40, -103.49, -103.58, -103.66] }

# ------------------------------------------------------------------ ring stops
# Every band stopped at the pump window's slow end and ran three quarters of
# the way up. The bench found no stop at the fast end.
stops_slow_v = { run = "bands bench, sign-off run of commit 6de7ee9 at ff, extracted ring", values = [1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560] }
stops_fast_v = { run = "bands bench, sign-off run of commit 6de7ee9 at ff, extracted ring", values = [] }
