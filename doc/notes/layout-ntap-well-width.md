# Device primitives: ntap ring well narrower than the rule

## 1. Failure

A throw-away test cell of layout/devices.py with a 0.42 um ntap guard ring failed DRC in both decks with nwell.1 (nwell width under 0.84 um) on all four sides of the ring.

## 2. Cause

tap() drew the nwell 0.18 um beyond the tap on every side, so a 0.42 um tap strip sat in a well strip only 0.78 um wide.

## 3. Fix

tap() widens the well of an ntap to at least 0.84 um across the strip, centred on the tap. The same test cell then passed drc and lvs. A caller that draws a larger well over the tap is unaffected.
