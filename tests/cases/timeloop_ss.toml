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

# ------------------------------------------------------------------ pump and clamp
# Currents into vctrl, source positive, on a 10 mV sweep
pump_v         = { run = "tests/logic/loop_figures.py --pump, development run at ss on the extracted pump", values = [0.00, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.10, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17, 0.18, 0.19, 0.20, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27, 0.28, 0.29, 0.30, 0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37, 0.38, 0.39, 0.40, 0.41, 0.42, 0.43, 0.44, 0.45, 0.46, 0.47, 0.48, 0.49, 0.50, 0.51, 0.52, 0.53, 0.54, 0.55, 0.56, 0.57, 0.58, 0.59, 0.60, 0.61, 0.62, 0.63, 0.64, 0.65, 0.66, 0.67, 0.68, 0.69, 0.70, 0.71, 0.72, 0.73, 0.74, 0.75, 0.76, 0.77, 0.78, 0.79, 0.80, 0.81, 0.82, 0.83, 0.84, 0.85, 0.86, 0.87, 0.88, 0.89, 0.90, 0.91, 0.92, 0.93, 0.94, 0.95, 0.96, 0.97, 0.98, 0.99, 1.00, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06, 1.07, 1.08, 1.09, 1.10, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16, 1.17, 1.18, 1.19, 1.20, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26, 1.27, 1.28, 1.29, 1.30, 1.31, 1.32, 1.33, 1.34, 1.35, 1.36, 1.37, 1.38, 1.39, 1.40, 1.41, 1.42, 1.43, 1.44, 1.45, 1.46, 1.47, 1.48, 1.49, 1.50, 1.51, 1.52, 1.53, 1.54, 1.55, 1.56, 1.57, 1.58, 1.59, 1.60, 1.61, 1.62, 1.63, 1.64, 1.65, 1.66, 1.67, 1.68, 1.69, 1.70, 1.71] }
pump_source_ua = { run = "tests/logic/loop_figures.py --pump, development run at ss on the extracted pump", values = [17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.68, 17.67, 17.67, 17.67, 17.67, 17.67, 17.67, 17.66, 17.66, 17.65, 17.65, 17.64, 17.63, 17.63, 17.61, 17.60, 17.59, 17.57, 17.55, 17.52, 17.49, 17.46, 17.43, 17.38, 17.33, 17.28, 17.21, 17.14, 17.05, 16.95, 16.84, 16.71, 16.56, 16.40, 16.21, 16.00, 15.77, 15.51, 15.23, 14.92, 14.58, 14.22, 13.84, 13.43, 12.99, 12.51, 12.02, 11.51, 10.97, 10.40, 9.81, 9.20, 8.56, 7.89, 7.21, 6.50, 5.76, 5.01, 4.23, 3.43, 2.60, 1.76, 0.89, -0.00] }
pump_sink_ua   = { run = "tests/logic/loop_figures.py --pump, development run at ss on the extracted pump", values = [0.00, -0.90, -1.77, -2.62, -3.45, -4.25, -5.03, -5.78, -6.51, -7.21, -7.89, -8.54, -9.16, -9.77, -10.34, -10.89, -11.41, -11.91, -12.39, -12.85, -13.27, -13.67, -14.04, -14.39, -14.71, -15.01, -15.29, -15.54, -15.78, -15.99, -16.19, -16.36, -16.52, -16.66, -16.79, -16.90, -17.00, -17.09, -17.17, -17.24, -17.30, -17.35, -17.39, -17.43, -17.47, -17.49, -17.52, -17.54, -17.55, -17.57, -17.58, -17.59, -17.60, -17.61, -17.61, -17.62, -17.62, -17.63, -17.63, -17.63, -17.64, -17.64, -17.64, -17.65, -17.65, -17.65, -17.65, -17.66, -17.66, -17.66, -17.66, -17.66, -17.66, -17.66, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.67, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.69] }

# Clamp alone, the difference of sweeps with and without it
clamp_ua       = { run = "tests/logic/loop_figures.py --pump, development run at ss on the extracted pump and the clamp's schematic of commit ace7cdf", values = [32.60, 32.59, 32.59, 32.59, 32.58, 32.58, 32.57, 32.57, 32.57, 32.56, 32.56, 32.55, 32.55, 32.54, 32.54, 32.53, 32.53, 32.52, 32.52, 32.51, 32.50, 32.50, 32.49, 32.48, 32.47, 32.46, 32.44, 32.43, 32.41, 32.40, 32.37, 32.35, 32.32, 32.29, 32.25, 32.20, 32.15, 32.09, 32.02, 31.93, 31.84, 31.73, 31.60, 31.45, 31.28, 31.09, 30.86, 30.61, 30.31, 29.97, 29.58, 29.12, 28.57, 27.90, 27.04, 25.83, 23.70, 14.34, 0.14, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.00, -0.01, -7.78, -30.96, -36.38, -37.72, -38.54, -39.14, -39.62, -40.02, -40.35, -40.66, -40.90, -41.12, -41.30, -41.47, -41.61, -41.74, -41.85, -41.95, -42.04, -42.12, -42.19, -42.26, -42.32, -42.37, -42.42, -42.47, -42.51, -42.55, -42.59, -42.63, -42.66, -42.69, -42.72, -42.75, -42.77, -42.80, -42.82, -42.85, -42.87, -42.89, -42.91, -42.93, -42.95, -42.97, -42.99, -43.00, -43.02, -43.04, -43.05, -43.07, -43.08, -43.10, -43.11, -43.13, -43.14, -43.14, -43.16, -43.17, -43.18, -43.20, -43.21, -43.22, -43.24, -43.25, -43.26, -43.27, -43.28, -43.29, -43.30, -43.32, -43.33, -43.34, -43.35, -43.36] }

# ------------------------------------------------------------------ ring stops
# Every band stopped at the pump window's slow end and ran three quarters of
# the way up. The bench found no stop at the fast end.
stops_slow_v = { run = "bands bench, sign-off run of commit 6de7ee9 at ss, extracted ring", values = [1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360] }
stops_fast_v = { run = "bands bench, sign-off run of commit 6de7ee9 at ss, extracted ring", values = [] }
