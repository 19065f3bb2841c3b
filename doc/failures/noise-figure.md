# Noise figure far above its budget

The plan budgets 2.2 dB at 2.4 GHz at tt. The schematic gives 5.60 dB there and 8.53 dB at 5 GHz at the latched code (bench func at tt). A dev .noise run at 2.4 GHz with the per-device contributions (tt, code 8, with a capacitive stand-in for the sense block, before the y loop got its amplifier) split the output noise as: CS stage 37 % (channel noise, and gate resistance noise of the 40 um nMOS), common-gate pair and its drain resistors 29 % (the 490 ohm RDn alone 20 %), combiner 16 %, feedforward 9 %, buffer 6 %.

The common-gate share should cancel. It does not, because the two paths reach y with different phase: at 1 GHz the CS path lags x by 164 degrees and the common-gate path by 142 (dev AC runs with either path switched off), and the gap grows to about 60 degrees at 5 GHz. The common-gate path is also weaker than planned, since about a third of the input conductance at x comes from the CS stage's Miller loading (3.7 mS of 20 mS at 2 GHz) instead of the boosted pair, so the drain gain is 2.7 instead of 5.

Tried: more CS current (in a dev sweep with an ideal CS bias current, NF at 2.4 GHz fell only from 5.15 dB at 4 mA to 5.05 dB at 6 mA, at the cost of gain and of the power budget), narrower and wider fingers (8 um fingers were best), a cascoded CS stage with fixed cascode gates (its nMOS fell into triode). Open with the nf row.
