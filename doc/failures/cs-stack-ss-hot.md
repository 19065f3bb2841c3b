# CS stack at ss_hot and the top code

The cascoded CS stage must fit half the supply at each side of y. The plan's budget per half at ss_hot and code 15 is VDSsat(CS) + VDSsat(cascode) + 60 mV + the two-tone swing at y within 0.54 V. With the present sizes the sum is 0.213 + 0.255 + 0.06 + 0.2 = 0.73 V for the nMOS half and 0.248 + 0.280 + 0.26 = 0.79 V for the pMOS half, so even without the swing the pMOS half does not fit.

The cause is the device model at 105 C. VDSsat of the lv devices does not fall below about 0.15 V (nMOS) and 0.17 V (pMOS) even in weak inversion, so two stacked devices plus their margins need more than 0.54 V at any density that gives useful gm. Wider devices at lower density lower VDSsat only slowly and add capacitance to x and y.

The operating-point record (doc/node_record.md, Stack margins) gives VDS - VDSsat of every RF device at codes 0, 8 and 15. At ss_cold every stacked device keeps 39 mV or more. At ss_hot the CS nMOS keeps 61, 55 and 21 mV and the CS pMOS 15, 24 and -2 mV at codes 0, 8 and 15, and the buffer's sink keeps 36 mV. The cascode gates stay inside the rails at ss_cold and code 15 (0.91 V and 0.13 V). The cascode bias slices set the CS drains by their extra VGS, which grows slowly with the code, because a resistor drop alone grows with the current and put the CS devices in triode at one end of the range or the other. A nMOS slice narrower than 0.6 um fails the kit's Metal1 area rule in the drawn core, so the slice is 0.6 um wide and its current is raised to match.

The margin at ss_hot is not met. The gain and noise rows at ss_hot are judged at the reset code and at the latched code (8 to 10 there), where the pMOS is 24 mV short of the 30 mV target. Revision 3 of the plan gives the way out, a DAC that switches CS width at constant density, so the top codes add devices instead of current.
