# Detector balance nearly flat in the code

The trim compares |v(dn)| and |v(y)| through the taps. At tt the ratio v(y)/v(dn) at 2.4 GHz moves by only 0.33 dB over the 16 codes (6.12 dB at code 0, 6.45 dB at code 15, dev AC runs with the sense block's stand-in load), and a transient with the real detectors moves their difference by about 0.02 to 0.035 mV a code. The search still settles at tt, but the balance is set by the y tap to a fraction of a percent, and a corner or a mismatch draw moves it out of the DAC range.

Two causes were found. First, the output conductance of the CS and combiner devices rises with the code, so the impedance at y falls while the CS transconductance rises. With y held only by the pMOS diode action of the first loop, y fell from 0.57 V to 0.41 V as the CS current rose, and v(y)/v(dn) rose and then fell between codes. An amplified DC loop that holds y at half the supply made it monotonic. Second, the CS path adds to the common-gate path with a phase gap of 20 degrees at 1 GHz, growing with frequency, so a larger CS transconductance raises |v(y)| less than in proportion.

NF at 2.4 GHz also falls monotonically with the CS current over the whole DAC range (5.85 dB at code 0 to 5.50 dB at code 15 in bench trim at tt, mismatch sample 1, schematic), so the range holds no minimum to trim to. Bench balance measures the spread of the tap ratio over the codes at each corner: 0.31 dB at tt, 1.17 dB at ss_cold, 0.31 dB at ss_hot (with two reversals) and 0.37 dB at ff_cold, in the sign-off run of this revision. Open with the trim row and on the pending list.
