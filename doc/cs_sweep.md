# CS stage sweep

The lowest noise figure need not sit at cancellation. We scale the CS stage (the w and ng of its RF devices, so its
mirrored current scales with them) at tt and the reset code, and read NF at 2.4 GHz against u = gm3/gm3c, where
gm3c = (wn·RDn + wp·RDp)/2/Rs is taken from the operating point (gm3c = 45.8 mS here). The shares are
those of the amplifier's own output noise from .noise.

| s | gm3 (mS) | u | NF (dB) | pair share | CS share | rest |
|---|---|---|---|---|---|---|
| 0.577 | 24.6 | 0.54 | 5.29 | 3.8 % | 42.8 % | 53.3 % |
| 0.776 | 29.8 | 0.65 | 4.98 | 2.4 % | 47.8 % | 49.8 % |
| 1.044 | 39.7 | 0.87 | 4.58 | 1.1 % | 54.6 % | 44.3 % |
| 1.406 | 54.8 | 1.20 | 4.25 | 0.7 % | 60.3 % | 39.0 % |
| 1.892 | 74.7 | 1.63 | 4.09 | 1.5 % | 63.5 % | 35.0 % |
| 2.546 | 99.4 | 2.17 | 4.07 | 2.8 % | 64.9 % | 32.3 % |
| 3.427 | 134.3 | 2.93 | 4.21 | 4.3 % | 65.0 % | 30.7 % |
| 4.612 | 183.7 | 4.01 | 4.54 | 5.2 % | 65.0 % | 29.8 % |

The points are fitted by least squares to F - 1 = (a(u-1)² + b·u + c)/(1+u)², which gives a = 3.07,
b = 3.8 and c = 3.12. The fitted minimum is at u* = 1.73.

The figures are from the schematic, made by `make cs-sweep` in build/cs_sweep, with the kit's tt corner libraries.
