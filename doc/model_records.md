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
| tt | 0.038 | 13.50 | 5.61 | -5.19 | 1.78 |
| ss_cold | 0.059 | 11.78 | 5.45 | -4.55 | 1.95 |
| ss_hot | 0.042 | 11.80 | 6.76 | -1.54 | 1.63 |
| ff_cold | 0.024 | 14.28 | 4.70 | -6.24 | 1.81 |

## IIP3 over the band at the reset code

| f (GHz) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | -7.01 | -7.10 | -3.10 | -7.68 |
| 1.5 | -6.41 | -6.24 | -2.57 | -7.23 |
| 2 | -5.74 | -5.29 | -1.99 | -6.69 |
| 2.4 | -5.19 | -4.55 | -1.54 | -6.24 |
| 3 | -4.41 | -3.51 | -0.90 | -5.58 |
| 3.5 | -3.81 | -2.75 | -0.42 | -5.05 |
| 4 | -3.25 | -2.07 | 0.03 | -4.55 |
| 4.5 | -2.73 | -1.46 | 0.45 | -4.07 |
| 5 | -2.23 | -0.92 | 0.86 | -3.59 |

## tt

| code | gain (dB) | NF (dB) | balance, model (dB) | balance, transistors (dB) |
|---|---|---|---|---|
| 0 | 12.33 | 6.20 | -0.83 | -0.82 |
| 1 | 12.48 | 6.12 | -0.68 | -0.67 |
| 2 | 12.63 | 6.04 | -0.53 | -0.52 |
| 3 | 12.78 | 5.96 | -0.38 | -0.37 |
| 4 | 12.97 | 5.86 | -0.19 | -0.19 |
| 5 | 13.11 | 5.79 | -0.05 | -0.04 |
| 6 | 13.24 | 5.73 | +0.08 | +0.09 |
| 7 | 13.37 | 5.67 | +0.21 | +0.22 |
| 8 | 13.50 | 5.61 | +0.34 | +0.35 |
| 9 | 13.62 | 5.56 | +0.45 | +0.47 |
| 10 | 13.72 | 5.52 | +0.55 | +0.57 |
| 11 | 13.82 | 5.48 | +0.65 | +0.66 |
| 12 | 13.93 | 5.43 | +0.75 | +0.76 |
| 13 | 14.00 | 5.40 | +0.82 | +0.83 |
| 14 | 14.05 | 5.37 | +0.87 | +0.88 |
| 15 | 14.09 | 5.34 | +0.90 | +0.92 |

The lowest NF is at code 15 (5.34 dB), and the model's balance turns positive at code 6. The model's balance is within 0.01 dB of the transistors' at every code, with 0 reversals in the model and 0 on the transistors. At the reset code the model gives NF 5.61 dB against 5.62 dB from .noise on the transistors, and gain within 0.038 dB of S21 at codes 0, 8 and 15. gm3 spans only 1.78:1 over the 16 codes, short of the trim range of 1.8:1 in the Budgets section of the Frovane architecture.

## ss_cold

| code | gain (dB) | NF (dB) | balance, model (dB) | balance, transistors (dB) |
|---|---|---|---|---|
| 0 | 10.21 | 6.28 | -2.47 | -2.45 |
| 1 | 10.40 | 6.17 | -2.28 | -2.26 |
| 2 | 10.58 | 6.06 | -2.10 | -2.07 |
| 3 | 10.77 | 5.96 | -1.91 | -1.88 |
| 4 | 11.01 | 5.83 | -1.66 | -1.64 |
| 5 | 11.20 | 5.73 | -1.47 | -1.44 |
| 6 | 11.39 | 5.64 | -1.28 | -1.25 |
| 7 | 11.59 | 5.54 | -1.08 | -1.05 |
| 8 | 11.78 | 5.45 | -0.88 | -0.86 |
| 9 | 11.97 | 5.37 | -0.69 | -0.67 |
| 10 | 12.16 | 5.29 | -0.50 | -0.48 |
| 11 | 12.34 | 5.21 | -0.32 | -0.30 |
| 12 | 12.55 | 5.12 | -0.11 | -0.08 |
| 13 | 12.71 | 5.05 | +0.05 | +0.08 |
| 14 | 12.87 | 4.99 | +0.21 | +0.23 |
| 15 | 13.01 | 4.93 | +0.35 | +0.38 |

The lowest NF is at code 15 (4.93 dB), and the model's balance turns positive at code 13. The model's balance is within 0.03 dB of the transistors' at every code, with 0 reversals in the model and 0 on the transistors. At the reset code the model gives NF 5.45 dB against 5.45 dB from .noise on the transistors, and gain within 0.059 dB of S21 at codes 0, 8 and 15.

## ss_hot

| code | gain (dB) | NF (dB) | balance, model (dB) | balance, transistors (dB) |
|---|---|---|---|---|
| 0 | 10.57 | 7.55 | -0.88 | -0.85 |
| 1 | 10.75 | 7.43 | -0.70 | -0.67 |
| 2 | 10.91 | 7.33 | -0.53 | -0.50 |
| 3 | 11.08 | 7.22 | -0.35 | -0.33 |
| 4 | 11.28 | 7.10 | -0.16 | -0.13 |
| 5 | 11.43 | 7.01 | -0.00 | +0.02 |
| 6 | 11.56 | 6.92 | +0.13 | +0.15 |
| 7 | 11.69 | 6.84 | +0.25 | +0.28 |
| 8 | 11.80 | 6.76 | +0.36 | +0.39 |
| 9 | 11.90 | 6.69 | +0.46 | +0.48 |
| 10 | 11.98 | 6.63 | +0.53 | +0.56 |
| 11 | 12.04 | 6.57 | +0.59 | +0.62 |
| 12 | 12.09 | 6.50 | +0.64 | +0.66 |
| 13 | 12.11 | 6.46 | +0.65 | +0.67 |
| 14 | 12.10 | 6.42 | +0.63 | +0.66 |
| 15 | 12.07 | 6.39 | +0.60 | +0.62 |

The lowest NF is at code 15 (6.39 dB), and the model's balance turns positive at code 6. The model's balance is within 0.03 dB of the transistors' at every code, with 2 reversals in the model and 2 on the transistors. At the reset code the model gives NF 6.76 dB against 6.76 dB from .noise on the transistors, and gain within 0.042 dB of S21 at codes 0, 8 and 15. gm3 spans only 1.63:1 over the 16 codes, short of the trim range of 1.8:1 in the Budgets section of the Frovane architecture.

## ff_cold

| code | gain (dB) | NF (dB) | balance, model (dB) | balance, transistors (dB) |
|---|---|---|---|---|
| 0 | 13.27 | 5.04 | -0.46 | -0.45 |
| 1 | 13.40 | 4.99 | -0.33 | -0.32 |
| 2 | 13.52 | 4.94 | -0.21 | -0.20 |
| 3 | 13.65 | 4.89 | -0.08 | -0.07 |
| 4 | 13.81 | 4.83 | +0.08 | +0.09 |
| 5 | 13.94 | 4.80 | +0.20 | +0.21 |
| 6 | 14.05 | 4.76 | +0.32 | +0.33 |
| 7 | 14.17 | 4.73 | +0.43 | +0.44 |
| 8 | 14.28 | 4.70 | +0.55 | +0.56 |
| 9 | 14.38 | 4.68 | +0.64 | +0.66 |
| 10 | 14.48 | 4.66 | +0.74 | +0.75 |
| 11 | 14.57 | 4.65 | +0.83 | +0.84 |
| 12 | 14.67 | 4.63 | +0.92 | +0.94 |
| 13 | 14.74 | 4.62 | +0.99 | +1.00 |
| 14 | 14.80 | 4.62 | +1.04 | +1.05 |
| 15 | 14.84 | 4.61 | +1.08 | +1.10 |

The lowest NF is at code 15 (4.61 dB), and the model's balance turns positive at code 4. The model's balance is within 0.02 dB of the transistors' at every code, with 0 reversals in the model and 0 on the transistors. At the reset code the model gives NF 4.70 dB against 4.71 dB from .noise on the transistors, and gain within 0.024 dB of S21 at codes 0, 8 and 15.
