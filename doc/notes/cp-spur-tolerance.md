# Spur bench stopped on a time step too small

## 1. Failure

The first pump run of the spur bench at tt stopped at 162 ns with "Timestep too small" on the output of the sky130_fd_sc_hd__dfxtp_1 that loads fb as the logic's input.

## 2. Cause

The run was held to reltol = 1e-5 and vntol = 1e-8 so that a net charge of a fraction of a femtocoulomb a cycle would show as drift on vc1. The standard cell's internal nodes could not meet those tolerances at a clock edge.

## 3. Fix

The run uses reltol = 1e-4, abstol = 1e-13 and chgtol = 1e-17, as the pump bench does. The drift of vc1 over five settled cycles then reads 0.27 uV a cycle at tt with fb on ref, and 3.41 uV a cycle with fb 100 ps late, repeatable to a few nanovolts from cycle to cycle. That resolves fb's placement to well under 1 ps, far finer than the ripple needs.
