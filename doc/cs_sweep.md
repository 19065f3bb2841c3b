# CS stage sweep

The lowest noise figure need not sit at cancellation. We scale the CS stage (the w and ng of its RF devices, so its
mirrored current scales with them) at tt and the reset code, and read NF at 2.4 GHz against u = gm3/gm3c, where
gm3c = (wn·RDn + wp·RDp)/2/Rs is taken from the operating point (gm3c = 50.6 mS here). The shares are
those of the amplifier's own output noise from .noise.

| s | gm3 (mS) | u | NF (dB) | pair share | CS share | rest |
|---|---|---|---|---|---|---|
| 0.959 | 26.4 | 0.52 | 6.23 | 4.1 % | 41.1 % | 54.8 % |
| 1.291 | 32.7 | 0.65 | 6.15 | 2.9 % | 46.7 % | 50.4 % |
| 1.737 | 44.3 | 0.91 | 6.31 | 1.5 % | 53.0 % | 45.5 % |
| 2.338 | 56.2 | 1.21 | 6.94 | 0.7 % | 52.1 % | 47.2 % |
| 3.146 | 70.9 | 1.59 | 8.08 | 0.4 % | 45.4 % | 54.2 % |
| 4.235 | 89.3 | 2.09 | 9.58 | 0.3 % | 35.8 % | 63.9 % |
| 5.699 | 112.8 | 2.74 | 11.26 | 0.2 % | 27.2 % | 72.6 % |
| 7.671 | 145.5 | 3.62 | 13.03 | 0.2 % | 20.6 % | 79.2 % |

The points are fitted by least squares to F - 1 = (a(u-1)² + b·u + c)/(1+u)², which gives a = 54.5,
b = 7.93 and c = -1.15. The fitted minimum is at u* = 0.99.

The figures are from the schematic, made by `make cs-sweep` in build/cs_sweep, with the kit's tt corner libraries.
