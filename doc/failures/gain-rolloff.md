# Gain falling across the band

S21 at tt falls from 14.4 dB at 1 GHz to 4 dB at 5 GHz (sparam at tt, schematic). Three poles do it: the combiner output y carries about 0.7 pF (the CS devices, 40 um nMOS and 90 um pMOS, and the buffer's input) against about 75 ohm; the drain dn carries about 65 fF against 500 ohm, a pole near 5.7 GHz; and the CS devices' gate-drain capacitance, multiplied by the gain to y, loads x with 0.5 pF at 1 GHz. Narrower fingers made it worse (more junction perimeter), and a longer CS channel traded the lower output conductance for more gate capacitance.

Fix not found yet. A cascoded CS stage would remove most of the Miller load on x, but a first try with fixed cascode gate voltages left the CS nMOS in triode. Open with the gain row.

## Revision 2

Attempt 1 was the first circuit above. Attempt 2 is the revised core: split DC sources for the pair, RD of 810 ohm, the combiner from its own mirrors with a fixed 300-ohm load at y, and the CS stage cascoded and split into four parallel devices. Dev grids over RD, the combiner and CS sizes, the load, the buffer and the feedforward gave a flat optimum near 8.5 dB at 5 GHz at tt on the schematic with the estimated wire loads. A folded-cascode sum and a slower cascode gate were no better.

Attempt 3 sized the core for the node budgets. The cascodes and CS pMOS moved to 4 um fingers, the combiner pMOS to 4 um fingers, and the loop pMOS to 32 um at 0.2 um. The floorplan of the drawn core was then redone for the gain nets (doc/failures/core-parasitics.md). The sparam bench on the extracted core (fingers merged) went from 5.56 to 6.08 dB at tt, 2.83 to 3.49 dB at ss_cold, 3.87 to 4.43 dB at ss_hot and 6.45 to 6.96 dB at ff_cold. The output buffer then became a push-pull follower (its drain current, sensed in 37 ohm, drives the sink's gate through 5.4 pF), which lifts out/y at 5 GHz from 0.63 to 0.74 at about the same current. In the sign-off run of this revision the least S21 over the band is 5.4 dB at ss_cold and 8.7 dB at ff_cold.

The node record at tt (doc/node_record.md, schematic) shows the cause. At 5 GHz dn lags x by 68 degrees and dp by 74 degrees, against a budget of 25 degrees between the paths. The dp node has a floor of about W/(2π·fT) = 23 ps, set by the combiner pMOS at its mirror's current density. The boost is 1.67 at 147 degrees, 33 degrees from inversion. y carries about 410 fF (the buffer 92 fF, the CS pMOS about 96 fF, the cascodes 56 fF, the loop pMOS 35 fF and the tap 23 fF) against about 110 ohm, a 45 ps time constant where the budget is 20 ps. So at 5 GHz the common-gate path delivers about 13 mS at -85 degrees against 43 mS from the CS path. With every wiring capacitor of the core removed from the extracted netlist, the gain at tt still reaches only about 7.9 dB (finger by finger). Ten dB at ss_cold needs a change of topology or of the budgets, for example a combiner pMOS at a higher current density or a separate gain stage after y. The row stays open.
