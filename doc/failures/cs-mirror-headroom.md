# Common-source mirrors out of headroom

The revised CS stage takes both its devices from the DAC: the nMOS (48 fingers of 2 um, cascoded) as a 1:48 copy of the DAC diode XMd, the pMOS (48 fingers of 1 um) as a copy of the DAC's pMOS diode XMpd, which was fed through a chain of long copies (a 1:1 copy of the last DAC stage, an nMOS diode and a g:1 nMOS). Four faults showed up in an operating point at codes 0 and 15 at every corner (dev runs of the whole IP, schematic):

- XMpd was drawn as two 2 um fingers while the CS pMOS has 1 um fingers, so the pMOS side ran at a quarter of the nMOS side's ratio.
- With the ratio corrected, the CS pMOS ran at up to 130 uA/um (gm/ID under 6), so XMpd needed a source-gate voltage near 0.96 V at ss_hot, code 15. Its drain bcsp sat at 0.12 V and the copy that feeds it fell into triode: the pMOS side carried 3.55 mA against 4.19 mA on the nMOS side.
- The cascode gate came from a 1 um pMOS copy of bcsp into a 0.6 um nMOS diode over 7.6 kohm. That copy ran out of headroom at the higher codes, and with the cascodes at twice the CS density the CS drain node cn sat at 0.16 V at ss_hot, code 15, so the CS nMOS worked in triode.
- The difference of the two CS currents (up to 0.64 mA) and a fixed load that held y above half the supply left the y DC loop's pMOS off at tt, ss_cold and ff_cold and at its limit at ss_hot, code 15. The loop gain was then 0.19 and the loop_margin row could not be read. The combiner currents moved by up to 12.6 % and y by 223 mV from code 0 to code 15.

Fix:
- The pMOS side now copies bcsn directly: one CS nMOS finger (XMc) drains the pMOS diode XMpd, one 2 um finger of the CS pMOS. The long copy chain is gone.
- The CS pMOS is 96 um wide (now in 4 um fingers), which halves its current density.
- The cascodes are as wide as the CS nMOS. Their gate is the diode of a 2 um cascode slice (XMbd) over 6.3 kohm, fed by a 2 um slice of the CS pMOS, which keeps cn between 0.1 and 0.37 V over codes and corners.
- The DAC's unit current fell to 40 uA at code 0.
- The fixed load at y is now 730 ohm up and 510 ohm down, so y sits below half the supply without the loop. The loop pMOS (now 32 um at 0.2 um) carries 0.03 to 0.65 mA over codes and corners.

The loop now holds y within 11 mV of half the supply at every corner and code. The combiner currents move by at most 0.55 % from code 0 to code 15 (bench oppoint, row code_isolation). The loop's phase margin is given for each corner in the README.

Cost: the wider CS pMOS and cascodes and the larger loop pMOS add capacitance at y. S21 at 5 GHz at tt fell by about 1.1 dB in the dev runs.
