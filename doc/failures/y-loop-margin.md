# Phase margin of the y DC loop

The amplified DC loop that holds y at half the supply first had 50 degrees of phase margin at tt, under the 60 of the loop_margin row (bench stab, schematic). Its dominant pole was the 5 pF on fb against the amplifier's output resistance, but a second pole sat near 14 MHz: each pMOS gate (CS and combiner) takes fb through a 10 kohm resistor and also carries its 1 pF or 0.5 pF coupling capacitor from the RF path.

Fix: the two gate resistors went to 5 kohm, which moves that pole to about 30 MHz and still loses only about 1 % of the tone at 1 GHz, and the fb capacitor went to 15 pF. The margin is now 73 degrees at tt and 67 at ff_cold, the worst corner.
