# Constant-gm references of the feedforward and the combiner

The plan asks for the feedforward and the combiner to take their currents from constant-gm references built of their own length and density, so that the boost, Gin and the weights become ratios of rppd values. We built both and took both out again.

The feedforward's reference was a K = 4 beta multiplier of single 2 um, L = 0.13 um fingers of the feedforward nMOS, with cascodes that held the units near the feedforward's drain voltage and its own start-up. Gin still moved by -11, -17 and +19 % at ss_cold, ss_hot and ff_cold (1/Re Y(x) at 2.4 GHz on the schematic), against -19, -13 and +14 % with the mirror. The units run in moderate inversion, where gm·R of a beta multiplier is not a constant, and the rppd corner alone moves any gm that is held to 1/R by -9 and +11 %. The cell also left the extracted core without a DC operating point at ss_cold: gmin stepping, source stepping and the transient operating point all failed at code 0 of bench balance, while the same circuit with the feedforward on a mirror converged. Raising ngspice's iteration limit did not help.

The combiner's references were two K = 4 beta multipliers, one of combiner nMOS fingers and one of combiner pMOS fingers, each with an rppd and a start-up. The products wn·RDn and wp·RDp came within 5 % at tt and ss_hot but stayed 8.4 % apart at ss_cold and 7.4 % at ff_cold, which is no better than the mirrors. The remaining error follows process rather than temperature, and longer cross mirrors (L = 0.5 um) moved it by under 1 %. This cell too made the whole IP's operating point fail at ss_cold unless the Newton iteration limit was tripled, and one load variant failed even then.

Both references are mirrors of the L = 1 um constant-gm cell again, sized to the new devices: the feedforward takes 1.0 mA through a 1:20 copy of one of its fingers, and the combiner's nMOS and pMOS take 0.5 and 0.58 mA at tt. The weights row stays open (products 2.6 % apart at tt, 5.3 % at ss_cold, 6.6 % at ss_hot and 7.9 % at ff_cold, bench oppoint), and so does the plan's Gin line. On the schematic 1/Re Y(x) at tt is 72.5 ohm at 1 GHz and 55.8 ohm at 5 GHz, and x sees 86.6 and 65.6 ohm at ss_cold (doc/node_record.md). We chose the pair of revision 2 over a ten-finger pair that centres Gin at 20 mS at 2.4 GHz, because the latter cost 0.35 dB of S21 and added 0.35 to 0.4 dB of NF at every corner while S11 keeps under -9.7 dB either way.
