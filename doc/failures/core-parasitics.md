# Wiring capacitance of the drawn core

The first floorplan of the core put every nMOS in one row, every pMOS in a second, the resistors in a third and the MIM capacitors in rows above and below, with one Metal3 track per net in the channel over each row and the nets joined by 0.4 um Metal4 trunks at the far left. A net that touched several rows therefore ran along the whole row to its trunk, and its trunk ran most of the core's height beside the other trunks. The extracted netlist gave the gain nets 5 to 13 times the wire loads that the schematic had assumed:

| net | estimate | first floorplan |
|---|---|---|
| x | 20 fF | 131 fF |
| y | 15 fF | 97 fF |
| gn | 5 fF | 67 fF |
| gp | 5 fF | 70 fF |
| dn | 5 fF | 52 fF |
| dp | 5 fF | 53 fF |

The capacitance at y, x, dn and dp sets the gain at the top of the band, so each of these femtofarads costs gain at 5 GHz.

## Floorplan for the gain nets

The layout script now places and routes for those nets.
- The capacitors whose top plates are all x stand side by side in one row just below the transistors, joined by TopMetal1 over their own plates, and x leaves them at one point. The source resistor on x stands at the left end of that row, so x reaches only this row and the nMOS row.
- Every other resistor and capacitor on a gain net stands in a signal row between the nMOS and the pMOS row, grouped by net (y, dn, dp, gn, gp from the left). The trunks of the gain nets then span one or two rows instead of most of the core's height. For example, dn joins the common-gate nMOS drain to its load resistor and the combiner's coupling capacitor with a trunk that crosses only the signal row.
- Resistors and capacitors stand at the top of their rows, so the signal ends are next to the channel and the stubs on the gain nets are short.
- In each transistor row the devices on the gain nets come first, next to the trunks.
- The signal nets run on minimum-width Metal5 tracks, the lowest in each channel and 1.8 um apart, with minimum-width Metal4 stubs and trunks 3 um apart, the trunks nearest the rows. Bias nets and supplies keep the Metal3 tracks and Metal4 trunks further out.
- The common-centroid groups are unchanged: the cancelling stage's nMOS and pMOS fingers with the combiner's devices, and the combiner's loop pair and its load.

The gain nets are ranked y, dn, dp, x, gn, gp. This order sets the track and trunk order and the order in the signal row. With dn and dp ahead of y, dn and dp were about 2 fF lower and y 6 fF higher, and the S-parameter bench gave 0.1 dB less gain at tt.

## Extracted capacitance

The figures below come from the extracted layout of the core's own sign-off run (`make signoff-core`: DRC clean, LVS matched, extraction with capacitance only), summing every extracted capacitor on each net. The devices' share was found by extracting the same layout without its routing. It holds the PCells' own fingers and plates and the drain, source and gate straps that the script draws on each device.

| net | first floorplan | previous | now | devices | routing |
|---|---|---|---|---|---|
| x | 131 fF | 44 fF | 40 fF | 34 fF | 6 fF |
| y | 97 fF | 65 fF | 60 fF | 40 fF | 20 fF |
| gn | 67 fF | 33 fF | 22 fF | 8 fF | 14 fF |
| gp | 70 fF | 35 fF | 24 fF | 10 fF | 15 fF |
| dn | 52 fF | 23 fF | 14 fF | 6 fF | 8 fF |
| dp | 53 fF | 27 fF | 16 fF | 8 fF | 8 fF |

Most of what is left lies in the devices:
- On y, 18 fF is between the drain and source fingers of the pMOS devices (to vdd) and 11 fF between the drain and source fingers of the cascodes (to their common node). Both follow from the 2 um fingers of the schematic, so the layout cannot remove them.
- On x, 31 fF sits on the five MIM top plates and their TopMetal1, 20 fF of it to ground.
- On gn and gp, about 6 fF each is the Metal5 bottom plate of the feedforward's output capacitor, since the schematic puts the gate on the bottom plate.
- On dp, 3 fF is to the pMOS pair's own source between its fingers.

The routing that is left is mostly the tracks in the signal channel and the trunks to the two transistor rows. The largest couplings between gain nets are now gn to gp (2.6 fF) and dn to x (2.3 fF). Before, they were gn to gp (8.8 fF) and gn to dp (6.6 fF).

## Gain

The S-parameter bench at tt (`signoff sim signoff/frovane.toml sparam --corner tt`, after `make layout`) simulates the extracted core. With `--schematic` it uses the core's schematic instead, which has no wire load.

| | schematic | extracted, previous | extracted, now |
|---|---|---|---|
| gain_min_db | 6.14 dB | 4.28 dB | 4.72 dB |
| s11_max_db | -15.3 dB | -14.0 dB | -14.3 dB |

The drawn core still costs 1.4 dB. Most of the remaining wiring capacitance is inside the devices, so further gain must come from the device geometry (fewer, wider fingers on y) or from a floorplan that puts the y devices of both rows under one short track.
