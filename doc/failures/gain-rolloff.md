# Gain falling across the band

S21 at tt falls from 14.4 dB at 1 GHz to 4 dB at 5 GHz (sparam at tt, schematic). Three poles do it: the combiner output y carries about 0.7 pF (the CS devices, 40 um nMOS and 90 um pMOS, and the buffer's input) against about 75 ohm; the drain dn carries about 65 fF against 500 ohm, a pole near 5.7 GHz; and the CS devices' gate-drain capacitance, multiplied by the gain to y, loads x with 0.5 pF at 1 GHz. Narrower fingers made it worse (more junction perimeter), and a longer CS channel traded the lower output conductance for more gate capacitance.

Fix not found yet. A cascoded CS stage would remove most of the Miller load on x, but a first try with fixed cascode gate voltages left the CS nMOS in triode. Open with the gain row.

## Revision 2

Attempt 1 was the first circuit above. Attempt 2 is the revised core: split DC sources for the pair, RD of 810 ohm, the combiner from its own mirrors with a fixed 300-ohm load at y, and the CS stage cascoded and split into four parallel devices. Dev grids over RD, the combiner and CS sizes, the load, the buffer and the feedforward gave a flat optimum near 8.5 dB at 5 GHz at tt on the schematic with the estimated wire loads. A folded-cascode sum and a slower cascode gate were no better.

Attempt 3 sized the core for the node budgets. The cascodes and CS pMOS moved to 4 um fingers, the combiner pMOS to 4 um fingers, and the loop pMOS to 32 um at 0.2 um. The floorplan of the drawn core was then redone for the gain nets (doc/failures/core-parasitics.md). The sparam bench on the extracted core (fingers merged) went from 5.56 to 6.08 dB at tt, 2.83 to 3.49 dB at ss_cold, 3.87 to 4.43 dB at ss_hot and 6.45 to 6.96 dB at ff_cold. The output buffer then became a push-pull follower (its drain current, sensed in 37 ohm, drives the sink's gate through 5.4 pF), which lifts out/y at 5 GHz from 0.63 to 0.74 at about the same current. In the sign-off run of this revision the least S21 over the band is 5.4 dB at ss_cold and 8.7 dB at ff_cold.

The node record at tt (doc/node_record.md, schematic) shows the cause. At 5 GHz dn lags x by 68 degrees and dp by 74 degrees, against a budget of 25 degrees between the paths. The dp node has a floor of about W/(2π·fT) = 23 ps, set by the combiner pMOS at its mirror's current density. The boost is 1.67 at 147 degrees, 33 degrees from inversion. y carries about 410 fF (the buffer 92 fF, the CS pMOS about 96 fF, the cascodes 56 fF, the loop pMOS 35 fF and the tap 23 fF) against about 110 ohm, a 45 ps time constant where the budget is 20 ps. So at 5 GHz the common-gate path delivers about 13 mS at -85 degrees against 43 mS from the CS path. With every wiring capacitor of the core removed from the extracted netlist, the gain at tt still reaches only about 7.9 dB (finger by finger). Ten dB at ss_cold needs a change of topology or of the budgets, for example a combiner pMOS at a higher current density or a separate gain stage after y. The row stays open.

## Revision 3

Attempt 4 takes the levers that the plan's scratch copies had measured. Each CS gate now sits behind 4 pF with the capacitor's bottom plate on the gate, so the gates see 0.88 to 0.96 of v(x) from 1 to 5 GHz and the CS stage delivers 89 to 95 % of its operating-point gm3 from x (71 to 87 % before). The CS pMOS has a cascode, the nMOS cascode is half the CS width, the combiner pMOS runs at about 1.7 times its former density, and the fixed load at y moved so that the loop pMOS carries less current. C(y) fell from about 410 fF to 316 to 339 fF at 5 GHz on the schematic and 331 to 355 fF at 2.4 GHz on the extracted core, and |Z(y)| at 5 GHz rose from about 70 to 82 to 90 ohm.

The gain row is still missed. The sparam bench on the extracted core gives a least S21 of 8.13, 5.16, 5.82 and 9.65 dB at tt, ss_cold, ss_hot and ff_cold (`signoff sim signoff/frovane.toml sparam --corner CORNER`), against 7.64, 5.42, 5.88 and 8.66 dB in revision 2. The schematic gains 0.6 to 1.0 dB more at 5 GHz than the extracted core, so the present generic layout now costs more than it did.

The bound at ss_cold, each factor from the node record (doc/node_record.md, extracted core, reset code, 5 GHz):

    S21 = 2 · abs(v(x)/emf) · gm_eff · abs(Z(y)) · abs(v(out)/v(y))
        = 2 · 0.576 · 24.4 mS · 89.6 ohm · 0.721 = 1.81, or 5.2 dB

- abs(v(x)/emf) is 0.576. A lossless match to the 65 ohm that x presents at 5 GHz at ss_cold gives at most 0.57 to 0.6, so the input has nothing left to give without losing S11 margin (-9.7 dB at ss_cold).
- abs(Z(y)) is 89.6 ohm, set by C(y) (316 fF on the schematic: the buffer's input 75 fF, the CS cascodes 4 × 14 fF nMOS and 4 × 25 fF pMOS, the combiner 29 fF, the loop pMOS 18 fF, the tap 12 fF and the wire load 20 fF).
- abs(v(out)/v(y)) is 0.72. The follower's body is on its source already, and a 20 % narrower follower moved S21 by +0.2 dB at tt and ss_cold but left its sink with no room at ss_hot.
- gm_eff is 24.4 mS. The CS stage delivers 24.8 mS of it on the schematic, because at ss_cold the DAC's reference gives the CS stage 52 % less current at the reset code than at tt, and the common-gate path adds only about 4 mS at 5 GHz, where dn lags x by 68 degrees and the boost sits 40 degrees from inversion.

The stack does not bind at ss_cold: every stacked device keeps 39 mV or more above VDSsat there at codes 0, 8 and 15 (doc/node_record.md, Stack margins), so more CS current at the reset code would fit. Ten dB at ss_cold with the other three factors as they are needs gm_eff of about 38 mS, 57 % more, which is the tt figure. The plan keeps the CS stage on the DAC's reference, so its drift is what the trim removes, and at the latched code (12 at ss_cold) the schematic gives 7.3 dB at 5 GHz, still short. With C(y) at the 250 fF that the devices listed above leave room for, 31 mS would do, so the next levers are a smaller CS cascode drain on y and a common-gate path that holds its phase to 5 GHz. Levers measured in this attempt on the schematic, S21 at 5 GHz at tt unless stated: pMOS cascode with the 4 pF coupling and the resized CS stage +0.5 dB (+0.15 at ss_hot, 0 at ss_cold); combiner pMOS at 1.7 times its density +0.23 dB (+0.15 at ss_hot); the pi re-tuned over 1.2 to 1.7 nH and 0.1 to 0.4 pF within ±0.1 dB; a feedforward load that raises the boost from 1.4 to 1.7 -0.2 dB (the match takes back what the drains gain); the fixed load at y 20 % lower -0.25 dB at 5 GHz and -0.7 dB at 2.4 GHz. The row stays on the pending list with this bound.
