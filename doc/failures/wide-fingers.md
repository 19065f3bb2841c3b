# Mirrors built from single fingers wider than 10 um

Several bias branches were drawn as one finger (a 40 um pMOS, a 20 um pMOS). The kit's lv MOS model gives far less current for a finger above about 10 um: a pMOS at 0.6 V gate drive gave 105 uA as 40 um in 8 fingers and 20 uA as one 40 um finger. The buffer ran at 1 mA instead of 6 mA and the feedforward inverter at a third of its current.

Fix: every device keeps its fingers at 8 um or less, and mirror branches repeat the reference's 2 um finger (the DAC units and the bias pMOS share it), so the ratios hold at every corner. Seen with a dev sweep of width and finger count on one pMOS at tt.
