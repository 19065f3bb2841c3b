# Node record

The small-signal path of the whole IP at the reset code 8, between a noiseless 50-ohm source and load, at
every sign-off corner. Z(x) looks into the core from the coil, and Z(y) is the whole node y with the source off. The CS
stage's transconductance seen from x is the operating-point gm of its devices times their gates' share of v(x), added
as phasors. S21 at 5 GHz is 2·abs(v(x)/emf)·gm_eff·abs(Z(y))·abs(v(out)/v(y)), each factor in the tables.

## Schematic core

| figure | f (GHz) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| abs(x) / (emf/2) | 1 | 1.145 | 1.229 | 1.223 | 1.068 |
| abs(x) / (emf/2) | 2.4 | 1.088 | 1.177 | 1.166 | 1.011 |
| abs(x) / (emf/2) | 5 | 0.992 | 1.083 | 1.075 | 0.910 |
| Re Z(x) (ohm) | 1 | 65.6 | 76.7 | 75.3 | 57.0 |
| Re Z(x) (ohm) | 2.4 | 45.5 | 51.0 | 49.9 | 41.1 |
| Re Z(x) (ohm) | 5 | 27.0 | 28.0 | 27.8 | 25.8 |
| 1 / Re Y(x) (ohm) | 1 | 72.5 | 86.6 | 85.7 | 61.6 |
| 1 / Re Y(x) (ohm) | 2.4 | 64.3 | 77.4 | 75.6 | 55.1 |
| 1 / Re Y(x) (ohm) | 5 | 55.8 | 65.6 | 64.7 | 48.1 |
| C(x) from Im Y(x) (pF) | 1 | 0.712 | 0.661 | 0.690 | 0.733 |
| C(x) from Im Y(x) (pF) | 2.4 | 0.662 | 0.617 | 0.629 | 0.701 |
| C(x) from Im Y(x) (pF) | 5 | 0.590 | 0.563 | 0.567 | 0.615 |
| v(ng) / v(x) | 1 | 0.931 | 0.943 | 0.942 | 0.917 |
| v(ng) / v(x) | 2.4 | 0.942 | 0.950 | 0.951 | 0.929 |
| v(ng) / v(x) | 5 | 0.949 | 0.954 | 0.956 | 0.939 |
| v(pg) / v(x) | 1 | 0.897 | 0.919 | 0.915 | 0.876 |
| v(pg) / v(x) | 2.4 | 0.919 | 0.934 | 0.933 | 0.902 |
| v(pg) / v(x) | 5 | 0.933 | 0.943 | 0.943 | 0.921 |
| gm3 from x (mS) | 1 | 36.4 of 39.7 | 24.4 of 26.2 | 30.8 of 33.1 | 43.0 of 47.9 |
| gm3 from x (mS) | 2.4 | 37.0 of 39.7 | 24.7 of 26.2 | 31.2 of 33.1 | 43.9 of 47.9 |
| gm3 from x (mS) | 5 | 37.4 of 39.7 | 24.8 of 26.2 | 31.4 of 33.1 | 44.6 of 47.9 |
| gm_eff = abs(v(y)/v(x))/abs(Z(y)) (mS) | 1 | 54.9 | 37.2 | 43.7 | 67.2 |
| gm_eff = abs(v(y)/v(x))/abs(Z(y)) (mS) | 2.4 | 53.5 | 35.4 | 42.1 | 66.3 |
| gm_eff = abs(v(y)/v(x))/abs(Z(y)) (mS) | 5 | 45.6 | 29.1 | 35.3 | 57.8 |
| abs(Z(y)) (ohm) | 1 | 186.4 | 214.0 | 198.1 | 171.9 |
| abs(Z(y)) (ohm) | 2.4 | 133.0 | 148.5 | 136.8 | 126.4 |
| abs(Z(y)) (ohm) | 5 | 81.6 | 89.3 | 82.2 | 79.2 |
| C(y) (fF) | 1 | 375 | 349 | 378 | 381 |
| C(y) (fF) | 2.4 | 359 | 335 | 362 | 363 |
| C(y) (fF) | 5 | 336 | 316 | 339 | 339 |
| abs(v(out)/v(y)) | 1 | 0.746 | 0.734 | 0.694 | 0.768 |
| abs(v(out)/v(y)) | 2.4 | 0.749 | 0.734 | 0.694 | 0.774 |
| abs(v(out)/v(y)) | 5 | 0.741 | 0.721 | 0.680 | 0.767 |
| S21 (dB) | 1 | 18.84 | 17.12 | 17.32 | 19.53 |
| S21 (dB) | 2.4 | 15.28 | 13.14 | 13.36 | 16.34 |
| S21 (dB) | 5 | 8.75 | 6.13 | 6.53 | 10.09 |

## Extracted core

The same deck with the extracted core (capacitance only, fingers merged), at the reset code.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| C(y) at 2.4 GHz (fF) | 347 | 331 | 355 | 346 |
| abs(Z(y)) at 5 GHz (ohm) | 84.0 | 89.6 | 83.3 | 82.7 |
| gm_eff at 5 GHz (mS) | 38.6 | 24.4 | 30.2 | 48.8 |
| abs(x) / (emf/2) at 5 GHz | 1.062 | 1.151 | 1.143 | 0.980 |
| abs(v(out)/v(y)) at 5 GHz | 0.741 | 0.721 | 0.680 | 0.767 |
| S21 at 5 GHz (dB) | 8.14 | 5.16 | 5.83 | 9.66 |

## C(y) by device at 2.4 GHz (fF)

Each device's share is the imaginary part of its own AC current over v(y), read through a 0 V probe in series with it.

| device on y | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| xbuf.xcin | 90.7 | 90.3 | 95.1 | 90.4 |
| xcore.xcomb.xmn | 13.5 | 11.0 | 11.9 | 14.7 |
| xcore.xcomb.xmp | 21.5 | 18.1 | 19.1 | 24.3 |
| xcore.xcomb.xmy | 17.5 | 18.1 | 18.1 | 17.0 |
| xcore.xcomb.xrdn | 1.8 | 1.8 | 1.8 | 1.8 |
| xcore.xcomb.xrup | 2.2 | 2.2 | 2.2 | 2.2 |
| xcore.xcomb.xry | 2.6 | 2.4 | 2.4 | 2.9 |
| xcore.xcs.xmk0 | 16.8 | 14.5 | 16.9 | 17.0 |
| xcore.xcs.xmk1 | 16.8 | 14.5 | 16.9 | 17.0 |
| xcore.xcs.xmk2 | 16.8 | 14.5 | 16.9 | 17.0 |
| xcore.xcs.xmk3 | 16.8 | 14.5 | 16.9 | 17.0 |
| xcore.xcs.xmq0 | 27.7 | 25.2 | 28.0 | 27.9 |
| xcore.xcs.xmq1 | 27.7 | 25.2 | 28.0 | 27.9 |
| xcore.xcs.xmq2 | 27.7 | 25.2 | 28.0 | 27.9 |
| xcore.xcs.xmq3 | 27.7 | 25.2 | 28.0 | 27.9 |
| xsense.xcty | 11.2 | 12.1 | 12.2 | 10.2 |
| estimated wire load and the levels above | 20.0 | 20.0 | 20.0 | 20.0 |
| schematic, whole node | 359.1 | 335.0 | 362.3 | 363.3 |
| extracted core, whole node | 347.4 | 331.4 | 355.3 | 346.5 |

## Node transfer functions at tt

| f (GHz) | x / (emf/2) | gn / x | gp / x | dn / x | dp / x | ng / x | pg / x | y / x | out / x |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.15 | 1.32 at 161 deg | 1.26 at 160 deg | 3.91 at -24 deg | 3.52 at -21 deg | 0.931 at 1 deg | 0.897 at 2 deg | 10.2 at 146 deg | 7.64 at 152 deg |
| 2.4 | 1.09 | 1.24 at 156 deg | 1.18 at 156 deg | 3.36 at -40 deg | 2.95 at -39 deg | 0.942 at 1 deg | 0.919 at 2 deg | 7.12 at 112 deg | 5.34 at 112 deg |
| 5 | 0.992 | 1.13 at 141 deg | 1.08 at 141 deg | 2.42 at -66 deg | 2.11 at -64 deg | 0.949 at 1 deg | 0.933 at 2 deg | 3.72 at 78 deg | 2.76 at 72 deg |

## Output-noise shares at tt

NF is 4.58 dB at 2.4 GHz and 5.94 dB at 5 GHz. Each MOS counts with all its named sources, and parallel
copies count as one.

| device | 2.4 GHz | 5 GHz |
|---|---|---|
| xcore.xcs.xmp (copies) | 26.4 % | 19.1 % |
| xcore.xcs.xmn (copies) | 22.5 % | 18.2 % |
| xcore.xcomb.xmp | 6.5 % | 6.7 % |
| xcore.xcg.xrdn | 5.3 % | 3.6 % |
| xcore.xcg.xrdp | 5.3 % | 4.1 % |
| xcore.xcomb.xmn | 4.1 % | 4.2 % |
| xcore.xcs.xmq (copies) | 3.3 % | 9.3 % |
| xcore.xcomb.xmy | 3.3 % | 3.5 % |
| xcore.xcg.xrsp | 3.1 % | 2.5 % |
| xcore.xcg.xrsn | 3.0 % | 2.5 % |

## Node transfer functions at ss_hot

| f (GHz) | x / (emf/2) | gn / x | gp / x | dn / x | dp / x | ng / x | pg / x | y / x | out / x |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.22 | 1.25 at 162 deg | 1.2 at 161 deg | 3.58 at -24 deg | 3.1 at -22 deg | 0.942 at 1 deg | 0.915 at 2 deg | 8.65 at 143 deg | 6.01 at 147 deg |
| 2.4 | 1.17 | 1.18 at 156 deg | 1.13 at 155 deg | 3.05 at -41 deg | 2.57 at -41 deg | 0.951 at 1 deg | 0.933 at 2 deg | 5.76 at 108 deg | 4 at 106 deg |
| 5 | 1.08 | 1.08 at 140 deg | 1.04 at 140 deg | 2.13 at -68 deg | 1.78 at -67 deg | 0.956 at 1 deg | 0.943 at 1 deg | 2.9 at 74 deg | 1.97 at 66 deg |

## Output-noise shares at ss_hot

NF is 5.71 dB at 2.4 GHz and 7.38 dB at 5 GHz. Each MOS counts with all its named sources, and parallel
copies count as one.

| device | 2.4 GHz | 5 GHz |
|---|---|---|
| xcore.xcs.xmp (copies) | 25.2 % | 17.0 % |
| xcore.xcs.xmn (copies) | 22.6 % | 17.7 % |
| xcore.xcomb.xmp | 6.5 % | 6.4 % |
| xcore.xcomb.xmy | 5.0 % | 5.1 % |
| xcore.xcg.xrdn | 4.7 % | 2.9 % |
| xcore.xcg.xrdp | 4.6 % | 3.3 % |
| xcore.xcomb.xmn | 4.3 % | 4.3 % |
| xcore.xcs.xmq (copies) | 4.0 % | 10.6 % |
| xbuf.xmf (copies) | 3.2 % | 9.3 % |
| xcore.xcomb.xrdn | 2.7 % | 2.8 % |

## Stack margins

VDS - VDSsat in mV of every RF transistor and of the buffer's sink at codes 0, 8, 15 (absolute values for
the pMOS), from the operating point.

| device | ss_hot, code 0 | ss_hot, code 8 | ss_hot, code 15 | ss_cold, code 0 | ss_cold, code 8 | ss_cold, code 15 |
|---|---|---|---|---|---|---|
| xcore.xcg.xmn1 | 520 | 520 | 520 | 636 | 636 | 636 |
| xcore.xcg.xmp1 | 490 | 490 | 490 | 634 | 634 | 634 |
| xcore.xff.xmn | 230 | 230 | 230 | 285 | 285 | 285 |
| xcore.xff.xmp | 398 | 398 | 398 | 490 | 490 | 490 |
| xcore.xcs.xmn0 | 61 | 55 | 21 | 44 | 46 | 43 |
| xcore.xcs.xmn1 | 61 | 55 | 21 | 44 | 46 | 43 |
| xcore.xcs.xmn2 | 61 | 55 | 21 | 44 | 46 | 43 |
| xcore.xcs.xmn3 | 61 | 55 | 21 | 44 | 46 | 43 |
| xcore.xcs.xmk0 | 119 | 71 | 45 | 246 | 203 | 156 |
| xcore.xcs.xmk1 | 119 | 71 | 45 | 246 | 203 | 156 |
| xcore.xcs.xmk2 | 119 | 71 | 45 | 246 | 203 | 156 |
| xcore.xcs.xmk3 | 119 | 71 | 45 | 246 | 203 | 156 |
| xcore.xcs.xmp0 | 15 | 24 | -2 | 39 | 57 | 69 |
| xcore.xcs.xmp1 | 15 | 24 | -2 | 39 | 57 | 69 |
| xcore.xcs.xmp2 | 15 | 24 | -2 | 39 | 57 | 69 |
| xcore.xcs.xmp3 | 15 | 24 | -2 | 39 | 57 | 69 |
| xcore.xcs.xmq0 | 111 | 50 | 20 | 248 | 196 | 141 |
| xcore.xcs.xmq1 | 111 | 50 | 20 | 248 | 196 | 141 |
| xcore.xcs.xmq2 | 111 | 50 | 20 | 248 | 196 | 141 |
| xcore.xcs.xmq3 | 111 | 50 | 20 | 248 | 196 | 141 |
| xcore.xcomb.xmn | 237 | 233 | 227 | 308 | 306 | 304 |
| xcore.xcomb.xmp | 191 | 195 | 201 | 307 | 308 | 310 |
| xbuf.xmf0 | 183 | 183 | 183 | 338 | 338 | 338 |
| xbuf.xmf1 | 183 | 183 | 183 | 338 | 338 | 338 |
| xbuf.xmf2 | 183 | 183 | 183 | 338 | 338 | 338 |
| xbuf.xmf3 | 183 | 183 | 183 | 338 | 338 | 338 |
| xbuf.xms | 36 | 36 | 36 | 171 | 171 | 171 |

Written by `make node-record` (benches/node_record.py) from the schematic core and the extracted core of `make layout`,
with the kit's corner libraries.
