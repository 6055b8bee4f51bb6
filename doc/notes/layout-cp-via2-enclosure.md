# Pump layout: via2 outside met2 at the wide spines

## 1. Failure

The first drawn pump failed DRC in both decks: KLayout reported 88 cases of via2.4_a (via2 not enclosed by met2) and Magic 68 cases of via2.4a. Every case lay on a supply or hold-bus spine at the left edge of the cell.

## 2. Cause

Each channel track stopped 0.4 um past the centre of the last spine that it reaches. The vdd, vss, hbus and vc1 spines are 2 um wide and carry a row of via2 cuts across their whole width, so the outer cuts stood beyond the end of the met2 track.

## 3. Fix

A track now runs 0.4 um past both edges of every spine of its net, and the via2 array is kept inside that width. The next run of drc, lvs and pex on the pump passed DRC in both decks.
