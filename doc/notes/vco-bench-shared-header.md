# Oscillator bench: parallel runs read a half-written header

## 1. Failure

With the sixteen band runs in parallel, one run stopped with "unknown subckt" for a kit transistor inside the oscillator.

## 2. Cause

kit.header() writes header.spice into the run folder on every call. Each deck called it, so one thread rewrote the file while another thread's ngspice was reading it.

## 3. Fix

vco_bench.py calls kit.header() once before the pool starts and passes the path to every deck.
