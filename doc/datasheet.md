# Frovane datasheet

Frovane is a 1 to 5 GHz single-ended noise-cancelling LNA on IHP SG13G2 at 1.2 V, with a production trim of its cancellation and a test mode that sets the trim from one 2.4 GHz tone. This revision is a first cut on the schematic: every figure below comes from the schematic netlists in ngspice (no layout is drawn yet), in the sign-off run `signoff run signoff/frovane.toml` of this revision. The plots are made by `python3 benches/plots.py build/signoff/frovane/spec` from the files that run leaves, so they are generated files.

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
| S21, least over 1 to 5 GHz, reset code (dB) | 4.16 | 2.35 | 2.93 | 4.60 | at least 10 |
| S11, greatest over 1 to 5 GHz (dB) | -14.3 | -8.78 | -8.58 | -10.4 | at most -7 |
| NF, greatest over 1 to 5 GHz, latched code (dB) | 8.53 | no code | no code | no code | at most 5 |
| IIP3 at 2.4 GHz (dBm) | -5.82 | -3.90 | -3.13 | -6.79 | at least -12 |
| Bias settled after the supply ramp (ns) | 252 | 360 | 292 | 206 | at most 1000 |
| Phase margin of the y DC loop (deg) | 72.9 | 75.8 | 80.8 | 66.9 | at least 60 |
| Least Edwards-Sinsky mu, 0.1 to 20 GHz | 1.15 | 1.22 | 1.19 | 1.12 | at least 1 |
| Supply power (mW) | 22.6 | not run | not run | not run | at most 30, at tt |
| Tone gain at 2.4 GHz after the search (dB) | 10.77 | no code | no code | no code | at least 10 |

"No code" means that the search ended at a limit of the DAC range with the fail bit set, so the bench printed no figure at the latched code. The open rows and their reasons are on signoff/pending.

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
