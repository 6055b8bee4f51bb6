# Bands bench: timestep too small at the stop time

Once the ring lost its wire loads, the bands bench at tt stopped in band 11's run at the window's fast end with "Timestep too small; time = 2.0998e-08, timestep = 1.6125e-23", naming the prescaler's mc source. The run's stop time was 20.99805 ns, so the abort fell on the last time point and not on an edge of the ring or the divider. The same deck run to 22 ns passed that time with the same time points and finished. Merging breakpoints (`minbreak=1e-13`, the divider bench's cure) and a smaller print step did not help.

The bench's .tran now ends 1 ns past the last plateau, and a `.meas` at the plateau's end with `.options autostop` stops the run at the first time point after it. The failing deck with this change ran to 21.011 ns without an error. The waveform up to the stop is that of the full run.
