# Ring: frequency drift from floating bank plates

With the whole loop on transistors at tt, the phase error after the 0.5 ns step crossed zero and settled near -227 ps, and vctrl ended 1.8 mV above its preset. A 500 ns run with the pump off and vctrl fixed showed the cause: the fb period shrank from 20.00 ns to 19.96 ns, with vctrl, the replica bias and the bias currents all steady. The bottom plate of every bank capacitor whose bit was clear floated behind an open switch, and after the ring started its DC level crept with leakage, which changed the capacitance that the ring saw.

Each clear bit now pulls its bottom plate to vdd through a weak PMOS (first 0.42/10 um, then 0.42/2 um for faster settling) whose gate is the band bit. With the 0.42/10 um pull-up, the same pump-off run held the period within 1 ps from the fifth fb cycle on. The plates now sit at vdd, and their swing rises above it, so the bands moved down by about 10 % (band 5 at 0.847 V went from 1.00 GHz to 0.90 GHz at tt).
