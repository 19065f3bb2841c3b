# Model records

These are the records that CI does not run. They come from the real-number model (model/frovane_model.sv) with the
parameter set that the model bench characterised at each corner on the extracted core, and were all written by
`make model-records` (benches/model_records.py). Every gain, NF, IIP3 and model balance figure below is from the
model. The transistor balance column is the balance bench at the same corner, for comparison. The data for the
datasheet's plots are in build/model_records/ (codes_CORNER.txt, iip3_CORNER.txt).

The model's gain is checked in CI against S21 of the transistors at 2.4 GHz and codes 0, 8 and 15. Its NF is carried
to other codes from the .noise shares at the reset code (the CS stage with gm3, the pair and its boost with the
cancellation error, the shunt noise at x with the input transfer, the rest at y), so only the reset code is a
measured NF. IIP3 combines third-order coefficients from one-tone block runs at 500 MHz, so it does not hold the
stages' memory, and it is checked against no transistor run here.

## Summary

| corner | gain error (dB) | gain at code 8 (dB) | NF at code 8 (dB) | IIP3 at 2.4 GHz (dBm) | gm3 span |
|---|---|---|---|---|---|
| tt | 0.126 | 14.79 | 5.07 | -3.53 | 1.99 |
| ss_cold | 0.054 | 12.41 | 5.12 | -0.99 | 2.18 |
| ss_hot | 0.062 | 12.77 | 6.27 | 8.03 | 1.85 |
| ff_cold | 0.129 | 16.02 | 4.11 | -5.33 | 1.98 |

## IIP3 over the band at the reset code

| f (GHz) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | -6.52 | -5.72 | 2.34 | -7.52 |
| 1.5 | -5.54 | -4.23 | 4.59 | -6.81 |
| 2 | -4.43 | -2.50 | 7.30 | -5.99 |
| 2.4 | -3.53 | -0.99 | 8.03 | -5.33 |
| 3 | -2.23 | 1.51 | 6.47 | -4.37 |
| 3.5 | -1.21 | 3.88 | 5.41 | -3.61 |
| 4 | -0.25 | 6.44 | 4.75 | -2.91 |
| 4.5 | 0.65 | 7.65 | 4.34 | -2.23 |
| 5 | 1.52 | 6.73 | 4.11 | -1.57 |

## tt

| code | gain (dB) | NF (dB) | balance, model (dB) | balance, transistors (dB) |
|---|---|---|---|---|
| 0 | 12.88 | 5.90 | -1.51 | -1.48 |
| 1 | 13.11 | 5.77 | -1.27 | -1.24 |
| 2 | 13.34 | 5.64 | -1.04 | -1.01 |
| 3 | 13.58 | 5.53 | -0.79 | -0.77 |
| 4 | 13.87 | 5.40 | -0.48 | -0.46 |
| 5 | 14.10 | 5.30 | -0.25 | -0.22 |
| 6 | 14.33 | 5.22 | -0.01 | +0.02 |
| 7 | 14.56 | 5.14 | +0.23 | +0.26 |
| 8 | 14.79 | 5.07 | +0.48 | +0.50 |
| 9 | 15.02 | 5.01 | +0.71 | +0.73 |
| 10 | 15.22 | 4.96 | +0.92 | +0.95 |
| 11 | 15.44 | 4.92 | +1.14 | +1.17 |
| 12 | 15.69 | 4.88 | +1.40 | +1.42 |
| 13 | 15.87 | 4.85 | +1.59 | +1.62 |
| 14 | 16.05 | 4.84 | +1.77 | +1.79 |
| 15 | 16.21 | 4.82 | +1.94 | +1.96 |

The lowest NF is at code 15 (4.82 dB), and the model's balance turns positive at code 7. The model's balance is within 0.03 dB of the transistors' at every code, with 0 reversals in the model and 0 on the transistors. At the reset code the model gives NF 5.07 dB against 5.07 dB from .noise on the transistors, and gain within 0.126 dB of S21 at codes 0, 8 and 15.

## ss_cold

| code | gain (dB) | NF (dB) | balance, model (dB) | balance, transistors (dB) |
|---|---|---|---|---|
| 0 | 10.19 | 6.53 | -3.37 | -3.32 |
| 1 | 10.46 | 6.33 | -3.09 | -3.05 |
| 2 | 10.72 | 6.13 | -2.82 | -2.78 |
| 3 | 10.99 | 5.95 | -2.54 | -2.50 |
| 4 | 11.32 | 5.73 | -2.20 | -2.16 |
| 5 | 11.59 | 5.56 | -1.92 | -1.88 |
| 6 | 11.86 | 5.41 | -1.64 | -1.60 |
| 7 | 12.13 | 5.26 | -1.35 | -1.31 |
| 8 | 12.41 | 5.12 | -1.06 | -1.02 |
| 9 | 12.69 | 5.00 | -0.77 | -0.73 |
| 10 | 12.97 | 4.89 | -0.48 | -0.45 |
| 11 | 13.24 | 4.79 | -0.20 | -0.16 |
| 12 | 13.58 | 4.68 | +0.15 | +0.19 |
| 13 | 13.84 | 4.60 | +0.43 | +0.47 |
| 14 | 14.11 | 4.53 | +0.71 | +0.74 |
| 15 | 14.36 | 4.48 | +0.97 | +1.01 |

The lowest NF is at code 15 (4.48 dB), and the model's balance turns positive at code 12. The model's balance is within 0.05 dB of the transistors' at every code, with 0 reversals in the model and 0 on the transistors. At the reset code the model gives NF 5.12 dB against 5.13 dB from .noise on the transistors, and gain within 0.054 dB of S21 at codes 0, 8 and 15.

## ss_hot

| code | gain (dB) | NF (dB) | balance, model (dB) | balance, transistors (dB) |
|---|---|---|---|---|
| 0 | 10.88 | 7.31 | -2.34 | -2.31 |
| 1 | 11.12 | 7.15 | -2.09 | -2.06 |
| 2 | 11.37 | 7.00 | -1.84 | -1.81 |
| 3 | 11.61 | 6.86 | -1.59 | -1.56 |
| 4 | 11.89 | 6.69 | -1.30 | -1.26 |
| 5 | 12.12 | 6.57 | -1.05 | -1.02 |
| 6 | 12.35 | 6.46 | -0.82 | -0.79 |
| 7 | 12.56 | 6.36 | -0.60 | -0.56 |
| 8 | 12.77 | 6.27 | -0.39 | -0.35 |
| 9 | 12.97 | 6.18 | -0.18 | -0.15 |
| 10 | 13.15 | 6.11 | +0.01 | +0.04 |
| 11 | 13.33 | 6.05 | +0.19 | +0.22 |
| 12 | 13.51 | 5.98 | +0.38 | +0.42 |
| 13 | 13.65 | 5.93 | +0.52 | +0.56 |
| 14 | 13.77 | 5.89 | +0.64 | +0.67 |
| 15 | 13.86 | 5.86 | +0.73 | +0.76 |

The lowest NF is at code 15 (5.86 dB), and the model's balance turns positive at code 10. The model's balance is within 0.04 dB of the transistors' at every code, with 0 reversals in the model and 0 on the transistors. At the reset code the model gives NF 6.27 dB against 6.27 dB from .noise on the transistors, and gain within 0.062 dB of S21 at codes 0, 8 and 15.

## ff_cold

| code | gain (dB) | NF (dB) | balance, model (dB) | balance, transistors (dB) |
|---|---|---|---|---|
| 0 | 14.18 | 4.65 | -0.72 | -0.69 |
| 1 | 14.40 | 4.57 | -0.49 | -0.47 |
| 2 | 14.60 | 4.49 | -0.28 | -0.25 |
| 3 | 14.83 | 4.42 | -0.04 | -0.02 |
| 4 | 15.12 | 4.33 | +0.25 | +0.28 |
| 5 | 15.34 | 4.27 | +0.48 | +0.50 |
| 6 | 15.55 | 4.21 | +0.71 | +0.73 |
| 7 | 15.78 | 4.16 | +0.94 | +0.96 |
| 8 | 16.02 | 4.11 | +1.19 | +1.21 |
| 9 | 16.24 | 4.07 | +1.42 | +1.43 |
| 10 | 16.45 | 4.03 | +1.63 | +1.66 |
| 11 | 16.66 | 3.99 | +1.85 | +1.88 |
| 12 | 16.94 | 3.95 | +2.14 | +2.16 |
| 13 | 17.14 | 3.93 | +2.34 | +2.37 |
| 14 | 17.33 | 3.90 | +2.54 | +2.56 |
| 15 | 17.51 | 3.88 | +2.72 | +2.75 |

The lowest NF is at code 15 (3.88 dB), and the model's balance turns positive at code 4. The model's balance is within 0.03 dB of the transistors' at every code, with 0 reversals in the model and 0 on the transistors. At the reset code the model gives NF 4.11 dB against 4.12 dB from .noise on the transistors, and gain within 0.129 dB of S21 at codes 0, 8 and 15.
