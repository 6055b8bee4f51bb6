# Loop bench: tune record read with the wrong columns

## 1. Failure

A development run of `signoff sim signoff/whexa.toml loop --corner tt` stopped in its lock point with "tune0.txt:1: 4 columns, expected 2", so the bench gave no figure.

## 2. Cause

The tune runs were made to write v(ref_clk) beside v(fb_clk), so that the transistor run can take its first pump-off edge from the last tune record, but fb_frequency still read the record as fb_clk alone. phase.read_wrdata checks the column count and stopped. The unit tests replace fb_frequency, so they did not reach the read.

## 3. Fix

fb_frequency reads ref_clk and fb_clk. The run at tt then gave the same figures as before the change, in 7:53 in place of 13:28 (development runs on the same tree, the earlier one sharing the machine with other runs).
