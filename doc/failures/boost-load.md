# Feedforward boost falling from 1 GHz

The feedforward inverter's output was loaded by a resistor to a 1 pF capacitor, to set the boost near 3 without moving the output's DC level. At 1 GHz the 1 pF is about 160 ohm, comparable to the resistor, so the load and the boost changed across the band (phase 148 degrees instead of 180 at 1 GHz) and the common-gate gain fell with it.

Fix: the capacitor is 5 pF, so the load is the resistor alone from 1 GHz up. The input coupling capacitors went from 0.5 to 1 pF for the same reason, since the gates took 1.3 dB of the input through them. Found from the boost's magnitude and phase in a dev AC run at tt.
