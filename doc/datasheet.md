# Frovane datasheet

Frovane is a 1 to 5 GHz single-ended noise-cancelling LNA on IHP SG13G2 at 1.2 V, with a production trim of its cancellation and a test mode that sets the trim from one 2.4 GHz tone. Every figure below comes from the sign-off run of this revision (`signoff run signoff/frovane.toml`, called by `.ci/run` on a clean clone), with the core drawn and extracted (capacitance only, its fingers merged) and every other cell from its schematic. The plots are made by `python3 benches/plots.py build/signoff/frovane/spec` from the files that run leaves, so they are generated files.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Source and load | 50 ohm |
| Input network | Cdc 20 pF, Cin 0.2 pF, L1 1.5 nH with a Q of 10 (lumped coil, outside the core) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | in | RF input, AC coupled through 20 pF |
| out | out | RF output into 50 ohm, AC coupled through 20 pF |
| vdd, vss | supply | 1.2 V supply and ground |
| code0 to code3 | in | DAC code from the trim controller, code0 the least significant bit |
| az | in | auto-zero of the sense comparator, from the trim controller |
| cmp_clk | in | comparator clock, from the trim controller |
| cmp | out | comparator decision to the trim controller, 1 when the CS path reads too strong |

The trim controller (rtl/trim_ctrl.sv) sits between these pins and the tester. Its pins and timing are in the trim controller page (doc/trim_ctrl.md).

## Performance

| Row | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| S21, least over 1 to 5 GHz, reset code (dB) | 7.64 | 5.42 | 5.88 | 8.66 | at least 10 |
| S11, greatest over 1 to 5 GHz (dB) | -15.4 | -13.1 | -11.0 | -15.3 | at most -7 |
| NF, greatest over 1 to 5 GHz, latched code (dB) | 7.44 | 6.61 | 8.42 | 6.55 | at most 5 |
| NF at 2.4 GHz, latched code (dB) | 5.68 | 5.15 | 6.80 | 4.77 | stretch 3.5 at tt |
| Code latched by the search | 6 | 13 | 7 | 4 | |
| Tone gain at 2.4 GHz after the search (dB) | 13.0 | 12.5 | 11.5 | 13.6 | at least 10 |
| IIP3 at 2.4 GHz (dBm) | -6.48 | -6.48 | -7.23 | -6.16 | at least -12 |
| IIP2 (dBm) | 9.02 | 20.6 | 28.2 | 7.06 | stretch 15 |
| Bias settled after the supply ramp (ns) | 388 | 620 | 603 | 566 | at most 1000 |
| Phase margin of the y DC loop (deg) | 93.0 | 90.6 | 95.2 | 94.8 | at least 60 |
| Least Edwards-Sinsky mu, 0.1 to 20 GHz | 1.11 | 1.17 | 1.17 | 1.08 | at least 1 |
| Supply power at the reset code (mW) | 17.2 | not run | not run | not run | at most 30, at tt |

The trim row is not met: with five mismatch samples at each corner, 14 of the 20 samples latch a code 2 to 13 codes from the lowest-NF code (code 15 in every sample), and six end at code 15 with the fail bit set. NF at 2.4 GHz falls over the whole DAC range, so the range holds no minimum to trim to (doc/failures/trim-sensitivity.md). The open rows and their reasons are on signoff/pending. The crossings of the supply, temperature and passive corners are in doc/crossings.md.

![S21 and S11 at the four corners](img/sparam.png)

![Noise figure at the latched code](img/nf.png)

![Noise figure at 2.4 GHz against the code, five mismatch samples at each corner](img/nf_code.png)

## Trim procedure

The trim sets the CS stage's current so that its noise cancels against the common-gate stage. In production:

1. Hold rst_n low for at least one clock, then release it. The controller comes up at code 8 with done and fail low.
2. Apply a -30 dBm tone at 2.4 GHz to rfin, terminate out in 50 ohm, and run clk at 10 MHz.
3. Raise test_en in step with clk. The controller auto-zeroes the comparator for two cycles, tries bits 3 to 0 for two cycles each, and checks the final code against the range for two more.
4. After 13 clocks done is high. Read {done, fail, code} through the scan chain (doc/trim_ctrl.md, section Reading the result), which leaves the live code in place.
5. A part with fail high has its balance outside the DAC range and is screened out. A tester may also load a code by scan (section Loading a code).

The code stays latched when test_en falls, until a reset, a new search or a scan load.
