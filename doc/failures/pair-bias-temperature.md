# Common-gate pair bias over temperature

The plan asks for a current proportional to absolute temperature from a weak-inversion constant-gm cell for the pair and its replica, so that the input conductance holds 1/Rs within 5 % from -40 to 105 C. With the pair split onto its own DC sources it runs at gm/ID near 11 (moderate inversion), not in weak inversion. There, a PTAT current moved the pair's gm by about +6 % at 105 C and -6 % at -40 C in dev operating points at tt, because gm of a moderately inverted device rises more slowly than its current.

What was built instead is a constant-gm cell (K = 4, XMG1 to XMG2d with 3.2 kohm) whose units are fingers of the pair's nMOS at the pair's current density. It holds the gm of one finger near 1/RG, and the pair's gm with it: +3.3 % at -40 C and -2.2 % at 105 C at tt. The cell has its own start-up (XMGS1 to XMGS3), and the pair runs at 73 % of its tt current at ss_cold.

Open: the input conductance measured by bench oppoint is 13.8 mS at tt, 11.7 at ss_cold, 10.0 at ss_hot and 17.3 at ff_cold (the in-phase part of the current into x from the pair at 1 GHz, schematic core). That is below the plan's 20 mS and moves by more than 5 % between corners. It moves with the feedforward boost and the process, not with the cell's current. S11 stays between -11.0 and -15.4 dB at every corner in the sign-off run of this revision.
