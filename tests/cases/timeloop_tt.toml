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
# Currents into vctrl, source positive, on a 10 mV sweep
pump_v         = { run = "tests/logic/loop_figures.py --pump, development run at tt on the extracted pump", values = [0.00, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.10, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17, 0.18, 0.19, 0.20, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27, 0.28, 0.29, 0.30, 0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37, 0.38, 0.39, 0.40, 0.41, 0.42, 0.43, 0.44, 0.45, 0.46, 0.47, 0.48, 0.49, 0.50, 0.51, 0.52, 0.53, 0.54, 0.55, 0.56, 0.57, 0.58, 0.59, 0.60, 0.61, 0.62, 0.63, 0.64, 0.65, 0.66, 0.67, 0.68, 0.69, 0.70, 0.71, 0.72, 0.73, 0.74, 0.75, 0.76, 0.77, 0.78, 0.79, 0.80, 0.81, 0.82, 0.83, 0.84, 0.85, 0.86, 0.87, 0.88, 0.89, 0.90, 0.91, 0.92, 0.93, 0.94, 0.95, 0.96, 0.97, 0.98, 0.99, 1.00, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06, 1.07, 1.08, 1.09, 1.10, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16, 1.17, 1.18, 1.19, 1.20, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26, 1.27, 1.28, 1.29, 1.30, 1.31, 1.32, 1.33, 1.34, 1.35, 1.36, 1.37, 1.38, 1.39, 1.40, 1.41, 1.42, 1.43, 1.44, 1.45, 1.46, 1.47, 1.48, 1.49, 1.50, 1.51, 1.52, 1.53, 1.54, 1.55, 1.56, 1.57, 1.58, 1.59, 1.60, 1.61, 1.62, 1.63, 1.64, 1.65, 1.66, 1.67, 1.68, 1.69, 1.70, 1.71, 1.72, 1.73, 1.74, 1.75, 1.76, 1.77, 1.78, 1.79, 1.80] }
pump_source_ua = { run = "tests/logic/loop_figures.py --pump, development run at tt on the extracted pump", values = [21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.97, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.96, 21.95, 21.95, 21.95, 21.95, 21.95, 21.95, 21.95, 21.95, 21.95, 21.95, 21.95, 21.95, 21.94, 21.94, 21.94, 21.94, 21.94, 21.94, 21.94, 21.94, 21.93, 21.93, 21.93, 21.93, 21.92, 21.92, 21.92, 21.91, 21.91, 21.90, 21.90, 21.89, 21.88, 21.87, 21.85, 21.83, 21.81, 21.78, 21.74, 21.70, 21.65, 21.60, 21.53, 21.45, 21.35, 21.25, 21.12, 20.98, 20.82, 20.63, 20.42, 20.19, 19.93, 19.63, 19.31, 18.96, 18.58, 18.16, 17.71, 17.23, 16.72, 16.17, 15.57, 14.96, 14.32, 13.65, 12.94, 12.21, 11.44, 10.64, 9.82, 8.96, 8.08, 7.16, 6.22, 5.25, 4.26, 3.23, 2.18, 1.10, -0.00] }
pump_sink_ua   = { run = "tests/logic/loop_figures.py --pump, development run at tt on the extracted pump", values = [0.00, -1.27, -2.50, -3.69, -4.84, -5.96, -7.03, -8.06, -9.06, -10.01, -10.93, -11.80, -12.63, -13.42, -14.17, -14.88, -15.54, -16.17, -16.75, -17.30, -17.80, -18.27, -18.70, -19.11, -19.46, -19.78, -20.07, -20.33, -20.55, -20.75, -20.93, -21.08, -21.21, -21.32, -21.42, -21.49, -21.56, -21.61, -21.65, -21.69, -21.72, -21.74, -21.76, -21.78, -21.79, -21.80, -21.81, -21.82, -21.83, -21.84, -21.85, -21.86, -21.86, -21.87, -21.87, -21.88, -21.89, -21.89, -21.89, -21.90, -21.90, -21.91, -21.91, -21.91, -21.92, -21.92, -21.92, -21.93, -21.93, -21.93, -21.94, -21.94, -21.94, -21.94, -21.95, -21.95, -21.95, -21.95, -21.95, -21.95, -21.96, -21.96, -21.96, -21.96, -21.96, -21.96, -21.96, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.97, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.98, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99, -21.99] }

# Clamp alone, the difference of sweeps with and without it
clamp_ua       = { run = "tests/logic/loop_figures.py --pump, development run at tt on the extracted pump and the clamp's schematic of commit ace7cdf", values = [39.83, 39.83, 39.83, 39.82, 39.82, 39.81, 39.81, 39.80, 39.80, 39.80, 39.79, 39.79, 39.78, 39.78, 39.77, 39.77, 39.76, 39.76, 39.75, 39.75, 39.74, 39.74, 39.73, 39.72, 39.72, 39.71, 39.70, 39.69, 39.68, 39.66, 39.65, 39.63, 39.61, 39.58, 39.55, 39.51, 39.46, 39.41, 39.35, 39.27, 39.18, 39.07, 38.94, 38.79, 38.61, 38.40, 38.15, 37.87, 37.54, 37.15, 36.69, 36.15, 35.50, 34.69, 33.64, 32.12, 29.13, 12.84, 0.01, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.01, -13.60, -49.23, -57.63, -59.53, -60.68, -61.50, -62.14, -62.66, -63.12, -63.48, -63.78, -64.05, -64.28, -64.49, -64.67, -64.84, -64.98, -65.12, -65.24, -65.35, -65.45, -65.55, -65.63, -65.71, -65.79, -65.86, -65.92, -65.99, -66.04, -66.10, -66.15, -66.20, -66.25, -66.29, -66.33, -66.37, -66.41, -66.45, -66.49, -66.52, -66.56, -66.59, -66.62, -66.65, -66.68, -66.71, -66.74, -66.77, -66.79, -66.82, -66.84, -66.87, -66.89, -66.92, -66.94, -66.96, -66.98, -67.01, -67.03, -67.05, -67.07, -67.09, -67.09, -67.11, -67.13, -67.15, -67.17, -67.18, -67.20, -67.22, -67.24, -67.25, -67.27, -67.29, -67.30, -67.32, -67.33, -67.35, -67.36, -67.38, -67.39] }

# ------------------------------------------------------------------ ring stops
# Every band stopped at the pump window's slow end and ran three quarters of
# the way up. The bench found no stop at the fast end.
stops_slow_v = { run = "bands bench, sign-off run of commit 6de7ee9 at tt, extracted ring", values = [1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440, 1.440] }
stops_fast_v = { run = "bands bench, sign-off run of commit 6de7ee9 at tt, extracted ring", values = [] }
