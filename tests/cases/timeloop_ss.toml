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
# Currents into vctrl, source positive, on a 40 mV sweep
pump_v         = { run = "tests/logic/loop_figures.py --pump, development run at ss on the extracted pump", values = [0.00, 0.04, 0.08, 0.12, 0.16, 0.20, 0.24, 0.28, 0.32, 0.36, 0.40, 0.44, 0.48, 0.52, 0.56, 0.60, 0.64, 0.68, 0.72, 0.76, 0.80, 0.84, 0.88, 0.92, 0.96, 1.00, 1.04, 1.08, 1.12, 1.16, 1.20, 1.24, 1.28, 1.32, 1.36, 1.40, 1.44, 1.48, 1.52, 1.56, 1.60, 1.64, 1.68] }
pump_source_ua = { run = "tests/logic/loop_figures.py --pump, development run at ss on the extracted pump", values = [17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.69, 17.68, 17.68, 17.68, 17.68, 17.67, 17.66, 17.64, 17.58, 17.49, 17.33, 17.05, 16.55, 15.75, 14.57, 12.98, 10.97, 8.56, 5.76, 2.60] }
pump_sink_ua   = { run = "tests/logic/loop_figures.py --pump, development run at ss on the extracted pump", values = [0.00, -3.45, -6.51, -9.16, -11.41, -13.26, -14.70, -15.77, -16.51, -16.99, -17.29, -17.46, -17.55, -17.60, -17.62, -17.64, -17.65, -17.66, -17.66, -17.67, -17.67, -17.67, -17.67, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68, -17.68] }

# Clamp alone, the difference of sweeps with and without it
clamp_ua       = { run = "tests/logic/loop_figures.py --pump, development run at ss on the extracted pump and the clamp's schematic of commit a77fef0", values = [32.60, 32.58, 32.57, 32.55, 32.53, 32.51, 32.49, 32.45, 32.40, 32.30, 32.11, 31.74, 31.00, 29.45, 25.05, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, -0.00, -0.00, -37.55, -40.30, -41.35, -41.87, -42.16, -42.36, -42.49, -42.59, -42.68, -42.76, -42.83, -42.89, -42.95, -43.00, -43.05, -43.10, -43.15, -43.19] }

# ------------------------------------------------------------------ ring stops
# Every band stopped at the pump window's slow end and ran three quarters of
# the way up. The bench found no stop at the fast end.
stops_slow_v = { run = "bands bench, sign-off run of commit 6de7ee9 at ss, extracted ring", values = [1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360, 1.360] }
stops_fast_v = { run = "bands bench, sign-off run of commit 6de7ee9 at ss, extracted ring", values = [] }
