# CS stage sweep

The lowest noise figure need not sit at cancellation. We scale the CS stage (the w and ng of its RF devices, so its
mirrored current scales with them) at tt and the reset code, and read NF at 2.4 GHz against u = gm3/gm3c, where
gm3c = (wn·RDn + wp·RDp)/2/Rs is taken from the operating point (gm3c = 49.2 mS here). The shares are
those of the amplifier's own output noise from .noise.

| s | gm3 (mS) | u | NF (dB) | pair share | CS share | rest |
|---|---|---|---|---|---|---|
| 0.565 | 23.7 | 0.48 | 5.61 | 3.3 % | 40.6 % | 56.1 % |
| 0.761 | 34.3 | 0.70 | 5.07 | 1.3 % | 53.3 % | 45.4 % |
| 1.024 | 43.5 | 0.88 | 4.88 | 0.6 % | 57.7 % | 41.8 % |
| 1.378 | 60.0 | 1.22 | 4.70 | 0.2 % | 62.8 % | 37.0 % |
| 1.855 | 79.7 | 1.62 | 4.59 | 0.5 % | 66.7 % | 32.8 % |
| 2.497 | 108.6 | 2.21 | 4.61 | 1.3 % | 68.1 % | 30.7 % |
| 3.361 | 144.6 | 2.94 | 4.76 | 2.0 % | 67.8 % | 30.2 % |
| 4.523 | 194.6 | 3.97 | 5.08 | 2.5 % | 66.1 % | 31.4 % |

The points are fitted by least squares to F - 1 = (a(u-1)² + b·u + c)/(1+u)², which gives a = 3.48,
b = 5.43 and c = 2.45. The fitted minimum is at u* = 1.58.

The figures are from the schematic, made by `make cs-sweep` in build/cs_sweep, with the kit's tt corner libraries.
