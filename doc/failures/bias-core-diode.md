# Beta multiplier with its pMOS diode on the wrong branch

The first bias netlist put the pMOS diode of the constant-gm core on a branch of its own, and the wide nMOS (K = 4 with the source resistor) drained into a node that no diode held. The loop had no gain path, so the operating point settled on the start-up device's leakage: 1.4 uA in the core instead of about 20 uA, and every stage ran at a tenth of its current (1.1 mW in all at tt).

Fix: the wide nMOS drains into the pMOS diode (iref), and the second pMOS mirrors into the nMOS diode (bn), as in the usual beta multiplier. Found in a dev operating point of the bias cell alone at tt.
