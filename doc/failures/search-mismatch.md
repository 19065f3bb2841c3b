# Search under mismatch

At the nominal corners the search latches codes 7, 12, 11 and 3 at tt, ss_cold, ss_hot and ff_cold with done 1 and fail 0 (bench func). With the kit's mismatch the latched code scatters over the whole range. In the CI run of revision 3 (bench trim, five samples a corner, commit 36eb076) the tt samples latched 9, 9, 11 and ended twice with fail set, once at code 0 and once at code 15. Nine of the 20 samples end with fail set, three at code 0 and six at code 15, against five of 20 in revision 2. Only ss_hot sample 5 latches within one code of its lowest-NF code.

The detector outputs of a mismatched sample differ by 24 to 78 mV before the comparator's auto-zero (the detector difference at the strobes, search_steps.txt of each sample), while a 2 % step of the y envelope, about one code, moves it by about 0.5 mV (step_mv of benches/sense_step.sp). The auto-zero stores that difference on the first preamplifier's coupling capacitors, so the decision rests on the stored value holding to about half a percent over the search. A balance step of 0.17 to 0.27 dB a code means that a residue of 2 % of the y-tap envelope is already one code. The smaller y tap of this revision (15 fF against 23 fF) lowered the envelope at the detectors by about a quarter, which makes any residue a larger share of a code. The standalone sense bench (benches/sense_step.sp) also makes 2 wrong decisions of 5 at nominal tt with the present sense block, with either tap, so part of the scatter is the comparator's own residue and not the amplifier's mismatch.

Not mended in this revision. The trim row is out of reach for the reasons in doc/failures/trim-sensitivity.md, but the screen itself must still pass a good part, so the next step is the sense block: a residue budget for the auto-zero that is checked against the step of one code, and larger taps on both nodes in the same ratio if the gain at 5 GHz can spare the capacitance on dn and y.
