# Noise figure far above its budget

The plan budgets 2.2 dB at 2.4 GHz at tt. The schematic gives 5.60 dB there and 8.53 dB at 5 GHz at the latched code (bench func at tt). A dev .noise run at 2.4 GHz with the per-device contributions (tt, code 8, with a capacitive stand-in for the sense block, before the y loop got its amplifier) split the output noise as: CS stage 37 % (channel noise, and gate resistance noise of the 40 um nMOS), common-gate pair and its drain resistors 29 % (the 490 ohm RDn alone 20 %), combiner 16 %, feedforward 9 %, buffer 6 %.

The common-gate share should cancel. It does not, because the two paths reach y with different phase: at 1 GHz the CS path lags x by 164 degrees and the common-gate path by 142 (dev AC runs with either path switched off), and the gap grows to about 60 degrees at 5 GHz. The common-gate path is also weaker than planned, since about a third of the input conductance at x comes from the CS stage's Miller loading (3.7 mS of 20 mS at 2 GHz) instead of the boosted pair, so the drain gain is 2.7 instead of 5.

Tried: more CS current (in a dev sweep with an ideal CS bias current, NF at 2.4 GHz fell only from 5.15 dB at 4 mA to 5.05 dB at 6 mA, at the cost of gain and of the power budget), narrower and wider fingers (8 um fingers were best), a cascoded CS stage with fixed cascode gates (its nMOS fell into triode). Open with the nf row.

## Revision 2

Attempt 1 was the first circuit above. Attempt 2 is the revised core with equal cancellation products, and attempt 3 adds the node-budget sizing of the core and a push-pull output buffer (doc/failures/gain-rolloff.md). On the extracted core the search at tt latches code 6, where NF is 5.68 dB at 2.4 GHz and 7.44 dB at its worst over the band, at 5 GHz (bench func at tt). Over the four corners the worst figure runs from 6.55 to 8.42 dB (ss_hot).

The node record at tt (doc/node_record.md, schematic) gives 4.9 dB at 2.4 GHz. The CS stage makes over half of the output noise there, its pMOS copies 32 % and its nMOS copies 23 %. The pair's own share is under 1 %, so the common-gate noise does cancel at 2.4 GHz. What is left is the CS stage's own noise, which the cancelling scheme adds at a factor near γ/(gm3·Rs) with gm3·Rs of only about 2.2, plus the drain and source resistors of the pair, the combiner and the buffer. The CS sweep puts the lowest NF at 2.4 GHz near 4.6 dB at 1.6 times today's CS stage. The plan's budget of 2.6 dB would need gm3c·Rs of 5 or more, which the drain-pole budget does not allow with RD of 810 ohm.

At 5 GHz the common-gate path lags the CS path by about 70 degrees (doc/failures/gain-rolloff.md), so most of the pair's noise is no longer cancelled and NF rises to 7 to 8.4 dB. The row stays open with the gain row, and the three attempts are recorded here.

## Revision 3

Attempt 4 is the core of doc/failures/gain-rolloff.md, Revision 3. The CS gates now take 89 to 95 % of v(x), so the CS stage's noise is referred to the input at close to its device figure, and the loop pMOS at y carries 170 uA at tt instead of 540 uA. On the schematic NF at its worst over the band fell from 6.35, 6.28, 7.55 and 5.37 dB to 5.90, 6.26, 7.33 and 4.77 dB at tt, ss_cold, ss_hot and ff_cold, with 4.57 dB at 2.4 GHz at tt (dev runs of the whole IP at code 8).

At ss_hot and 5 GHz the .noise shares of the output noise (doc/node_record.md, schematic, code 8) are the CS devices 35 %, the CS pMOS cascodes 11 %, the buffer's follower 9 %, the combiner 11 %, the loop pMOS 5 % and the drain resistors 6 %. The CS stage's share is γ/(gm3·Rs) against the pair's cancelled noise, and at ss_hot gm3·Rs is only 1.65 at the reset code. The cascodes add 10 % at 5 GHz because their source node carries the CS drain capacitance, and the buffer's 9 % grows with frequency as the gain at y falls. The bound at ss_hot is set by the same gm_eff as the gain: with gm3 from x at 31 mS and the common-gate path lagging by 68 degrees at 5 GHz, the pair's own noise is only partly cancelled there. The row stays on the pending list. Levers measured: a 20 % lower offset of the fixed load at y (loop pMOS from 540 to 170 uA) -0.1 dB at every corner; raising Gin to 20 mS through a ten-finger pair +0.35 to +0.4 dB, because x then carries less signal; the CS stage's wide cascodes (96 and 192 um) -0.2 dB at tt but +88 fF on y.
