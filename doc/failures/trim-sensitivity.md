# Detector balance nearly flat in the code

The trim compares |v(dn)| and |v(y)| through the taps. At tt the ratio v(y)/v(dn) at 2.4 GHz moves by only 0.33 dB over the 16 codes (6.12 dB at code 0, 6.45 dB at code 15, dev AC runs with the sense block's stand-in load), and a transient with the real detectors moves their difference by about 0.02 to 0.035 mV a code. The search still settles at tt, but the balance is set by the y tap to a fraction of a percent, and a corner or a mismatch draw moves it out of the DAC range.

Two causes were found. First, the output conductance of the CS and combiner devices rises with the code, so the impedance at y falls while the CS transconductance rises. With y held only by the pMOS diode action of the first loop, y fell from 0.57 V to 0.41 V as the CS current rose, and v(y)/v(dn) rose and then fell between codes. An amplified DC loop that holds y at half the supply made it monotonic. Second, the CS path adds to the common-gate path with a phase gap of 20 degrees at 1 GHz, growing with frequency, so a larger CS transconductance raises |v(y)| less than in proportion.

NF at 2.4 GHz also falls monotonically with the CS current over the whole DAC range (5.85 dB at code 0 to 5.50 dB at code 15 in bench trim at tt, mismatch sample 1, schematic), so the range holds no minimum to trim to. Bench balance measures the spread of the tap ratio over the codes at each corner: 0.31 dB at tt, 1.17 dB at ss_cold, 0.31 dB at ss_hot (with two reversals) and 0.37 dB at ff_cold, in the sign-off run of this revision. Open with the trim row and on the pending list.

## Revision 2

Attempt 1 was the first circuit above.

Attempt 2 is this revision. The DAC now multiplies the CS current by 1.075 a code (2.8:1 over the range, about 1.8:1 in gm3 at tt), the y DC loop drives its own pMOS, and a code step moves the combiner currents by under 0.6 %. The balance rises by 1.5 to 2.8 dB over the range at every corner, against 0.3 to 1.2 dB in the first circuit, and the search latches code 6 with done 1 and fail 0 at tt (bench func). NF at 2.4 GHz still falls over the whole range, from 5.31 dB at code 0 to 4.89 dB at code 15 at tt (dev .noise runs of the whole IP at every code, schematic), so the lowest-NF code is 15. The CS sweep (doc/cs_sweep.md) fits a = 3.5, b = 5.4 and c = 2.5, with u* = 1.58, which lies above the top code. The balance crosses 0 dB near code 6 at tt, 14 at ss_cold, 5 at ss_hot and 4 at ff_cold, so it moves by about ten codes between corners while the lowest-NF code stays at 15.

Attempt 3 scaled the CS stage by 2.17 (104 nMOS fingers, mirror 1:104), which moves the schematic's NF minimum to code 9 at tt (4.75 dB), and set the y tap for a crossing at 9.5. It was measured with bench trim at tt (five samples) and ss_cold (two samples) on a copy, and not kept. On the extracted core NF still fell to code 15 in every sample: the merged extraction has more devices than the schematic, and the RF model gives each device its own fixed gate resistance, which moves the minimum up by about three codes, and the wiring moves it further. Three of the five tt samples and one of the two ss_cold samples ended at code 15 with fail set. The others latched codes 3 and 6 at tt and 6 at ss_cold, 9 to 12 codes from the lowest-NF code. The balance rose by only about 0.07 dB a code near its crossing and turned back above code 13 at tt. At ff_cold it never reached 0 dB, because the larger CS pMOS current left the y loop at its limit below code 8. It also cost 4 mW, and S11 at tt rose to -11.9 dB.

Analysis: the code that minimises NF is set by where NF flattens against gm3, within 0.01 dB over the top three codes at tt. Device counting in the model moves it by several codes, and the corners move the balance by about ten codes. A balance that tracks such a flat minimum within one code, over corners and mismatch, is out of reach with a tap ratio fixed at design time. Best figure: no sample within one code. The row stays open.

## Revision 3

The lock now carries the trim row as out of reach, with the three attempts above. The analysis behind it is the third review's finding 3.4, which this revision's figures confirm.

The detectors balance where gm3 is a fixed multiple of on-chip conductances: the pair's Gin times RDn on the dn side, the CS output on the rppd load of y on the other. Every factor is an rppd ratio or a transconductance that the bias holds against an rppd, so the balance code follows the resistor corner and the mirrors' drift. The lowest-NF code sits where NF flattens against an absolute gm3, which the external 50-ohm source sets. The kit's rppd spread of about 10 % each way (234, 260 and 286 ohm a square) is worth about two codes at this DAC's mean gm3 step of 4.7 % at tt (1.99:1 over 15 steps, bench model). The search returns the floor of the balance and the row allows one code either side, so the resistor corner alone uses up the window before Gin's drift, the detector residue, the settling and mismatch add to it.

The NF minimum is also too flat to aim at. The CS sweep of this revision (doc/cs_sweep.md) fits a = 3.07, b = 3.80 and c = 3.12, which puts the minimum at u* = 1.74, while the reset code sits at u = 0.83 and code 15 near 1.2. NF at 2.4 GHz falls by only 0.18 dB from u = 1.2 to the minimum, so the lowest-NF code is the top of the range, and a 10 % change of the CS noise share moves u* by more than a code.

The test mode itself works. The y tap is now 15 fF, which puts the balance near code 6 at tt, 11.5 at ss_cold, 10 at ss_hot and 3 at ff_cold (bench balance), and the search latches codes 7, 12, 11 and 3 with done 1 and fail 0 (bench func at each corner). The balance rises at every code step at every corner, by at least 0.17 dB a code except at ss_hot, where the top step gives 0.093 dB.

NF at 2.4 GHz against the code in the CI run of this revision (bench trim, commit 88471ae, extracted core, sample 1 at each corner), in dB at codes 0, 4, 8, 12 and 15:

| Corner, sample | code 0 | code 4 | code 8 | code 12 | code 15 | latched |
|---|---|---|---|---|---|---|
| tt, 1 | 5.59 | 5.25 | 4.98 | 4.75 | 4.63 | 4 |
| ss_cold, 1 | 6.10 | 5.58 | 5.15 | 4.74 | 4.51 | 10 |
| ss_hot, 1 | 6.97 | 6.53 | 6.20 | 5.95 | 5.85 | 9 |
| ff_cold, 1 | 4.44 | 4.19 | 4.00 | 3.84 | 3.75 | 1 |

NF falls at every step of every trimmed sample, so the lowest-NF code is 15 throughout. The best figure of the row is one code (tt sample 4, latched 14). Four of the 20 samples end with fail set at code 15 (doc/failures/search-mismatch.md).
