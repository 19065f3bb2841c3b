# Finger-by-finger extraction too slow for the search

Magic writes every finger of a drawn transistor as a device of its own, so the extracted core held about 230 single-finger RF transistors against 28 multi-finger devices in the schematic. The search bench (a 1.7 us transient of the whole IP with the controller in the loop) ran for more than 16 minutes at tt without finishing, against a few minutes on the schematic, so the trim's 20 mismatch runs and the four corners could not fit the 30 minutes of CI.

The two netlists also differ in the model, not in the layout. In a dev AC run at 5 GHz (tt, 0.6 V drain, 0.65 V gate), twelve separate 2 um fingers gave 30.7 fF of gate capacitance and 12 ohm of gate resistance, while the same twelve fingers as one device with ng = 12 gave 22.1 fF and 46 ohm. The RF model card applies its fixed gate resistance and its charge-model widening once for each device.

Fix: make layout runs layout/merge_fingers.py on Magic's netlist. Fingers that share all four nets, the model and the length are joined again, at most 12 to a device, as the schematic draws them. Wiring capacitors, resistors and MIM capacitors are kept as Magic wrote them. The benches simulate this netlist (the extracted key of the core in the configuration). It matches the schematic and holds all of Magic's capacitance.

The choice is worth about 0.8 dB of S21 at 5 GHz. At tt, the sparam bench gave gain_min_db 4.72 dB with every finger separate and 5.56 dB with the fingers merged, on the same layout.
