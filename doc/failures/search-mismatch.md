# Search under mismatch

At the nominal corners the search latches codes 7, 12, 11 and 3 at tt, ss_cold, ss_hot and ff_cold with done 1 and fail 0 (bench func). With the kit's mismatch the latched code scatters over the whole range. In the CI run of revision 3 (bench trim, five samples a corner, commit 36eb076) the tt samples latched 9, 9, 11 and ended twice with fail set, once at code 0 and once at code 15. Nine of the 20 samples end with fail set, three at code 0 and six at code 15, against five of 20 in revision 2. Only ss_hot sample 5 latches within one code of its lowest-NF code.

The detector outputs of a mismatched sample differ by 24 to 78 mV before the comparator's auto-zero (the detector difference at the strobes, search_steps.txt of each sample), while a 2 % step of the y envelope, about one code, moves it by about 0.5 mV (step_mv of benches/sense_step.sp). The auto-zero stores that difference on the first preamplifier's coupling capacitors, so the decision rests on the stored value holding to about half a percent over the search. A balance step of 0.17 to 0.27 dB a code means that a residue of 2 % of the y-tap envelope is already one code. The smaller y tap of this revision (15 fF against 23 fF) lowered the envelope at the detectors by about a quarter, which makes any residue a larger share of a code. The standalone sense bench (benches/sense_step.sp) also makes 2 wrong decisions of 5 at nominal tt with the present sense block, with either tap, so part of the scatter is the comparator's own residue and not the amplifier's mismatch.

The latched code follows the detectors' own output offset. With the taps of this revision made 1.5 times larger in the same ratio (dn 33 fF, y 18 fF), bench trim at tt latched codes 8, 9, 14 and 12 and failed at code 0 for outa - outb of -78, -42, -25, +33 and +77 mV before auto-zero, and at ss_cold it failed at code 15 three times and at code 0 once for -74, -44, -23 and +63 mV, latching 14 at +26 mV (samples 1 to 5 in order). The AC balance of the same tt samples (bench balance with five samples) crosses 0 dB near codes 3.0, 5.3, 10.6, 13.6 and 5.0, so the amplifier's own mismatch moves the balance too, but the latched code misses that crossing by up to six codes in the direction of the detector offset. Larger taps moved the tt pass count from three to four samples and left ss_cold at one, for 0.1 dB of S21, so they were not kept.

The cause is the auto-zero's settling. The first preamplifier stage's coupling capacitors were 300 fF and charge from a detector output of about 120 kohm, a time constant near 50 ns against two 100 ns auto-zero cycles. The stored difference then falls short of the detector offset by a few percent, which is several codes at 78 mV, and it keeps creeping during the decisions in the direction of the offset.

Fix: 100 fF on the first stage, as on the others. With the taps of this revision and the same five seeds, bench trim (on a copy, before the commit that carries the change) latched 4, 6, 11, 14 and 6 at tt, one code above the AC crossings 3.0, 5.3, 10.6, 13.6 and 5.0 of each sample, and all five searches ended with fail 0. At ss_cold it latched 10, 12 and 9 and ended twice at code 15, at ss_hot 9, 10 and 11 and twice at code 15, and at ff_cold 1, 2, 8, 12 and 3, so 16 of the 20 samples pass the screen, against 11 before. The CI run of commit 88471ae, which carries the change, gave the same codes. The four that fail sit at the top of the range at the slow corners, where the amplifier's own mismatch moves the balance by about five codes on top of the corner's 11.5. Covering that needs a wider DAC range, which the plan's third review ties to switching CS width at constant density (finding 3.5). The standalone sense bench still makes 2 wrong decisions of 5 with the smaller capacitors, so its miss is not this one.
