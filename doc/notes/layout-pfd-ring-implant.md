# Detector layout: p+ implant too close between rail and guard ring

## 1. Failure

The first drawn detector passed LVS and extraction, but KLayout's deck reported one psdm.1 case (p+ implant spacing under 0.38 um) below the vss rail. Magic's rules found nothing.

## 2. Cause

The vss rail and the guard ring are both ptap, and tap() draws psdm 0.125 um beyond each tap. With the ring's inner edge 0.5 um below the rail, the two implants stood 0.25 um apart. The implants do not merge at that distance, so the deck measures the gap between them.

## 3. Fix

The ring now stands 0.7 um clear of the rails and the well, which leaves 0.45 um between the two implants. The next run of drc, lvs and pex on the detector passed in both decks.
