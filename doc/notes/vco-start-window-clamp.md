# Ring: start at the ends of the control window

## 1. Failure

Every band must start from a rising en within 50 ns at every vctrl of the pump's control window. With the bank of doc/notes/vco-band-plan.md the bands bench gave a longest start of 57.81, 71.25 and 39.58 ns at tt, ss and ff with 20 fF on each ring node, and 65.19 ns at tt and 42.59 ns at ff with 57 fF (development runs of `signoff sim`, schematic with the loads as lumped capacitors). Every longest start came from the run that starts at three quarters of the window. At ss_cold, with the first bank and 20 fF on each node (development decks at a fixed vctrl), band 0 started in 16.1 ns at 0.952 V and in 74.0 ns at 1.120 V, and band 15 kept 9 mV of swing at 1.120 V.

## 2. Cause

Near the top of the window the loads have little overdrive left, and the stage gain falls toward what three stages need to start. The larger bank lowers band 15 further, and a start takes about the same number of cycles, so it takes longer in nanoseconds.

## 3. Attempts

Halving the ring tails and the replica tail units (12/0.5 and 3/0.5 um) was tried first to hold down band 0 at the fast end at ff. It moved that point only from 5611 to 5565 MHz (development deck, 20 fF on each node), because the vctrl halves of the loads set the frequency there, not the tails.

A clamp of the ring's own control node (vtune, behind a 5 kOhm res_high_po from vctrl) was tried in DC runs of bias and vco at each corner. Two diode-connected devices from vdd (PMOS and NMOS, each 4/0.5 um, in every pairing of regular and lvt types) clamp only near 0.2 to 0.35 V and softly, well below the 0.5 V that band 0 at ff needs. A tracking clamp (an NMOS follower from vdd whose gate is an lvt PMOS diode from vdd, and a PMOS follower to vss whose gate sits one more PMOS diode below a second lvt diode) held vtune at 0.53 to 0.58 V at the bottom of the window at tt and ff, but its top clamp had the wrong trend over the corners. It held vtune at 0.75 V at ff_hot, below the hold voltage of 0.966 V, and only near 1.09 V at ss_cold, where the ring needs 0.95 V or less. It also cut dvtune/dvctrl at the hold voltage to 0.74 at tt and 0.22 at ff_hot. Neither was built.

## 4. Open

The start row is not met. A clamp of the ring's control voltage would have to track the hold voltage (about 0.35 V below and 0.3 V above it at every corner) and leave the gain at the hold voltage untouched, which needs a reference like the pump's hold replica and an amplifier, not a diode stack.
