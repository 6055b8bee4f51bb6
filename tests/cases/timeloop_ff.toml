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
# Currents into vctrl, source positive, on a 10 mV sweep
pump_v         = { run = "tests/logic/loop_figures.py --pump, development run at ff on the extracted pump", values = [0.00, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.10, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17, 0.18, 0.19, 0.20, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27, 0.28, 0.29, 0.30, 0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37, 0.38, 0.39, 0.40, 0.41, 0.42, 0.43, 0.44, 0.45, 0.46, 0.47, 0.48, 0.49, 0.50, 0.51, 0.52, 0.53, 0.54, 0.55, 0.56, 0.57, 0.58, 0.59, 0.60, 0.61, 0.62, 0.63, 0.64, 0.65, 0.66, 0.67, 0.68, 0.69, 0.70, 0.71, 0.72, 0.73, 0.74, 0.75, 0.76, 0.77, 0.78, 0.79, 0.80, 0.81, 0.82, 0.83, 0.84, 0.85, 0.86, 0.87, 0.88, 0.89, 0.90, 0.91, 0.92, 0.93, 0.94, 0.95, 0.96, 0.97, 0.98, 0.99, 1.00, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06, 1.07, 1.08, 1.09, 1.10, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16, 1.17, 1.18, 1.19, 1.20, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26, 1.27, 1.28, 1.29, 1.30, 1.31, 1.32, 1.33, 1.34, 1.35, 1.36, 1.37, 1.38, 1.39, 1.40, 1.41, 1.42, 1.43, 1.44, 1.45, 1.46, 1.47, 1.48, 1.49, 1.50, 1.51, 1.52, 1.53, 1.54, 1.55, 1.56, 1.57, 1.58, 1.59, 1.60, 1.61, 1.62, 1.63, 1.64, 1.65, 1.66, 1.67, 1.68, 1.69, 1.70, 1.71, 1.72, 1.73, 1.74, 1.75, 1.76, 1.77, 1.78, 1.79, 1.80, 1.81, 1.82, 1.83, 1.84, 1.85, 1.86, 1.87, 1.88, 1.89] }
pump_source_ua = { run = "tests/logic/loop_figures.py --pump, development run at ff on the extracted pump", values = [27.53, 27.53, 27.53, 27.53, 27.53, 27.53, 27.53, 27.53, 27.53, 27.53, 27.53, 27.53, 27.53, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.52, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.51, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.50, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.49, 27.48, 27.48, 27.48, 27.48, 27.48, 27.48, 27.48, 27.48, 27.48, 27.47, 27.47, 27.47, 27.47, 27.47, 27.47, 27.46, 27.46, 27.46, 27.46, 27.46, 27.45, 27.45, 27.45, 27.45, 27.45, 27.44, 27.44, 27.44, 27.43, 27.43, 27.43, 27.42, 27.42, 27.42, 27.41, 27.41, 27.40, 27.40, 27.39, 27.39, 27.38, 27.37, 27.36, 27.35, 27.34, 27.33, 27.31, 27.29, 27.26, 27.23, 27.19, 27.13, 27.07, 26.99, 26.89, 26.78, 26.64, 26.49, 26.30, 26.09, 25.85, 25.58, 25.28, 24.94, 24.56, 24.15, 23.70, 23.20, 22.67, 22.10, 21.49, 20.84, 20.15, 19.40, 18.64, 17.83, 16.98, 16.10, 15.18, 14.22, 13.22, 12.19, 11.13, 10.03, 8.89, 7.72, 6.51, 5.28, 4.01, 2.70, 1.37, -0.00] }
pump_sink_ua   = { run = "tests/logic/loop_figures.py --pump, development run at ff on the extracted pump", values = [0.00, -1.80, -3.53, -5.21, -6.82, -8.38, -9.86, -11.29, -12.65, -13.94, -15.17, -16.34, -17.43, -18.46, -19.43, -20.33, -21.16, -21.92, -22.62, -23.26, -23.83, -24.35, -24.80, -25.20, -25.55, -25.84, -26.09, -26.30, -26.47, -26.61, -26.73, -26.82, -26.89, -26.95, -27.00, -27.04, -27.07, -27.10, -27.13, -27.15, -27.17, -27.19, -27.21, -27.23, -27.24, -27.26, -27.27, -27.28, -27.29, -27.31, -27.32, -27.33, -27.34, -27.35, -27.36, -27.37, -27.37, -27.38, -27.39, -27.40, -27.41, -27.41, -27.42, -27.43, -27.44, -27.44, -27.45, -27.46, -27.46, -27.47, -27.47, -27.48, -27.48, -27.49, -27.50, -27.50, -27.51, -27.51, -27.51, -27.52, -27.52, -27.53, -27.53, -27.53, -27.54, -27.54, -27.55, -27.55, -27.55, -27.55, -27.56, -27.56, -27.56, -27.56, -27.56, -27.57, -27.57, -27.57, -27.57, -27.57, -27.57, -27.57, -27.58, -27.58, -27.58, -27.58, -27.58, -27.58, -27.58, -27.58, -27.58, -27.58, -27.58, -27.58, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.59, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.60, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.61, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62, -27.62] }

# Clamp alone, the difference of sweeps with and without it
clamp_ua       = { run = "tests/logic/loop_figures.py --pump, development run at ff on the extracted pump and the clamp's schematic of commit ace7cdf", values = [51.36, 51.36, 51.35, 51.35, 51.34, 51.34, 51.33, 51.33, 51.32, 51.32, 51.31, 51.31, 51.30, 51.30, 51.29, 51.29, 51.28, 51.27, 51.27, 51.26, 51.26, 51.25, 51.24, 51.24, 51.23, 51.23, 51.22, 51.21, 51.20, 51.19, 51.18, 51.17, 51.16, 51.14, 51.12, 51.10, 51.07, 51.04, 50.99, 50.94, 50.87, 50.79, 50.69, 50.57, 50.43, 50.25, 50.04, 49.78, 49.48, 49.13, 48.70, 48.19, 47.59, 46.85, 45.93, 44.72, 42.98, 39.69, 21.42, 0.01, -0.00, -0.00, -0.00, -0.00, 0.00, 0.00, 0.00, 0.00, 0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -13.52, -63.80, -91.54, -95.47, -97.24, -98.40, -99.28, -99.97, -100.60, -101.05, -101.45, -101.80, -102.10, -102.38, -102.62, -102.84, -103.04, -103.22, -103.39, -103.54, -103.68, -103.82, -103.94, -104.06, -104.17, -104.27, -104.37, -104.46, -104.55, -104.63, -104.71, -104.78, -104.85, -104.92, -104.99, -105.05, -105.12, -105.17, -105.23, -105.29, -105.34, -105.39, -105.44, -105.49, -105.54, -105.58, -105.63, -105.67, -105.71, -105.75, -105.79, -105.83, -105.87, -105.91, -105.94, -105.98, -106.01, -106.05, -106.08, -106.11, -106.14, -106.17, -106.21, -106.24, -106.26, -106.29, -106.32, -106.35, -106.36, -106.38, -106.41, -106.43, -106.46, -106.49, -106.51, -106.53, -106.56, -106.58, -106.61, -106.63, -106.65, -106.68, -106.70, -106.72, -106.74, -106.77, -106.79] }

# ------------------------------------------------------------------ ring stops
# Every band stopped at the pump window's slow end and ran three quarters of
# the way up. The bench found no stop at the fast end.
stops_slow_v = { run = "bands bench, sign-off run of commit 6de7ee9 at ff, extracted ring", values = [1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560, 1.560] }
stops_fast_v = { run = "bands bench, sign-off run of commit 6de7ee9 at ff, extracted ring", values = [] }
