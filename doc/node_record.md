# Node record at tt

The small-signal path of the whole IP at tt (1.2 V, 27 C) and the reset code 8, between a noiseless 50-ohm source and
load. Each node is given against x, and x against half the source voltage, as magnitude and phase.

| f (GHz) | x / (emf/2) | gn / x | gp / x | dn / x | dp / x | y / x | out / x |
|---|---|---|---|---|---|---|---|
| 0.5 | 1.06 at 1 deg | 2.05 at 167 deg | 1.97 at 166 deg | 5.25 at -16 deg | 4.76 at -9 deg | 9.51 at 168 deg | 6.92 at -177 deg |
| 1 | 1.05 at -10 deg | 1.94 at 167 deg | 1.85 at 167 deg | 4.95 at -21 deg | 4.5 at -20 deg | 8.88 at 154 deg | 6.63 at 161 deg |
| 2.4 | 0.986 at -27 deg | 1.83 at 161 deg | 1.76 at 161 deg | 4.31 at -40 deg | 3.73 at -44 deg | 6.73 at 125 deg | 5.04 at 124 deg |
| 5 | 0.929 at -53 deg | 1.67 at 147 deg | 1.61 at 147 deg | 3.11 at -68 deg | 2.51 at -74 deg | 3.72 at 94 deg | 2.75 at 88 deg |

Noise at 2.4 GHz: NF 4.88 dB. The largest device shares of the output noise (each MOS with all its named sources):

| device | share of output noise |
|---|---|
| xcore.xcs.xmp (four copies) | 31.8 % |
| xcore.xcs.xmn (four copies) | 23.4 % |
| xcore.xcomb.xmp | 4.8 % |
| xcore.xcg.xrdn | 4.6 % |
| xcore.xcg.xrdp | 4.2 % |
| xcore.xcomb.xmy | 3.7 % |
| xcore.xcomb.xmn | 3.4 % |
| xcore.xcg.xrsn | 2.7 % |
| xcore.xcg.xrsp | 2.7 % |
| xl1.r1 | 2.4 % |
| xcore.xff.xmp | 2.2 % |
| xcore.xcomb.xrdn | 2.0 % |

Written by `make node-record` (benches/node_record.py) from the schematic core, with the kit's tt corner libraries.
