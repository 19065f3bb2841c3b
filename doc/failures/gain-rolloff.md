# Gain falling across the band

S21 at tt falls from 14.4 dB at 1 GHz to 4 dB at 5 GHz (sparam at tt, schematic). Three poles do it: the combiner output y carries about 0.7 pF (the CS devices, 40 um nMOS and 90 um pMOS, and the buffer's input) against about 75 ohm; the drain dn carries about 65 fF against 500 ohm, a pole near 5.7 GHz; and the CS devices' gate-drain capacitance, multiplied by the gain to y, loads x with 0.5 pF at 1 GHz. Narrower fingers made it worse (more junction perimeter), and a longer CS channel traded the lower output conductance for more gate capacitance.

Fix not found yet. A cascoded CS stage would remove most of the Miller load on x, but a first try with fixed cascode gate voltages left the CS nMOS in triode. Open with the gain row.
