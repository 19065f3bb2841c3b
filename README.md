# Frovane

Frovane is a 1 to 5 GHz single-ended noise-cancelling low-noise amplifier for the receive path of a multi-standard radio, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 105 C). A complementary common-gate pair matches the 50-ohm source, and an active feedforward inverter boosts its transconductance, so the match needs a branch current of only 0.19 mA and the drain resistors can be large. A complementary common-source stage senses the same input node and cancels the common-gate stage's noise at an inverter combiner, whose DC loop holds the output node at half the supply. A source follower drives 50 ohms. A constant-gm bias with start-up sets every current, and a 4-bit current DAC trims the common-source current.

A production test mode sets the trim from one 2.4 GHz tone without RF probing. Two matched envelope detectors sense the common-gate drain and the combiner output through capacitive taps, a clocked comparator compares them after an auto-zero phase, and a small SystemVerilog controller runs a four-step successive-approximation search on its decisions, latches the code and raises a fail bit when the balance lies outside the DAC's range.

```
 rfin --Cdc--+--L1--+ x -----------------------------------+
             |      |                                      |
            Cin  [feedforward]--gn,gp-->[cg_stage]--dn,dp-->[combiner]--+-- y -->[buffer]--Cout-- out
             |      |                                                    |
            vss     +------------------------------->[cs_stage]----------+
                                                          ^ bcs
 [bias]--bcgn,bcgp,bff,bcomb,bbuf,bdet,iref-->[dac]<--code[3:0]<--trim_ctrl<--cmp<--[comparator]<--[detector] x2<--[tap_mux]<--taps on dn, y
```

## Results at typical

Figures from the schematic (no layout is drawn yet), in the sign-off run `signoff run signoff/frovane.toml` of this revision, at tt (1.2 V, 27 C). The trim row runs five mismatch samples. Rows not met stand on signoff/pending.

| Row | Figure at tt | Limit | Source | Status |
|---|---|---|---|---|
| Gain, S21 least over 1 to 5 GHz, reset code | 4.16 dB | at least 10 dB | schematic, bench sparam | missed (about 15 dB at 1 GHz, 11 dB at 2.4 GHz) |
| Noise figure, greatest over 1 to 5 GHz, latched code | 8.53 dB | at most 5 dB | schematic, bench func | missed |
| S11, greatest over 1 to 5 GHz | -14.3 dB | at most -7 dB | schematic, bench sparam | met |
| IIP3, two tones at 2.35 and 2.45 GHz | -5.82 dBm | at least -12 dBm | schematic, bench iip3 | met |
| Latched code against the lowest-NF code, with mismatch | 0 to 15 codes | at most 1 code | schematic, bench trim | missed |
| Bias settled after a 100 ns supply ramp | 252 ns | at most 1000 ns | schematic, bench startup | met |
| Supply power | 22.6 mW | at most 30 mW | schematic, bench power | met |
| Whole circuit at 2.4 GHz: search, latched code 7, tone gain | 10.77 dB | at least 10 dB | schematic, bench func | met |
| Stability, least Edwards-Sinsky mu over 0.1 to 20 GHz | 1.15 | at least 1 | schematic, bench sparam | met |
| Phase margin of the y DC loop | 72.9 deg | at least 60 deg | schematic, bench stab | met |
| Code steps where the detector balance falls (project's own row) | 0 | at most 0 | schematic, bench balance | met (2 at ss_hot) |
| Stretch: IIP2 | 2.82 dBm | at least 15 dBm | schematic, bench iip3 | missed |
| Stretch: noise figure at 2.4 GHz, latched code | 5.60 dB | at most 3.5 dB | schematic, bench func | missed |

At the other corners the search ends at a limit of the DAC range with the fail bit set (code 0 at ss_cold and ss_hot, code 15 at ff_cold), because the detector balance moves by only 0.3 to 1.2 dB over the whole range (bench balance) and its place shifts more than that between corners. S11, IIP3, start-up, stability and the loop's phase margin meet their rows at every corner. The reasons and the attempts so far are in doc/failures/.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| ip/ | one SPICE subcircuit a file: the leaf cells and the levels core, sense and frovane |
| rtl/ | the test controller, trim_ctrl.sv, and its build fragment |
| benches/ | the ngspice testbenches, the search and trim drivers, and the measurement script |
| signoff/ | the sign-off configuration, the copy of the specification's limits and the pending list |
| tests/ | tests of the measurement code and of the controller |
| doc/ | the datasheet, the design review table, the controller and sense pages, and the design failure notes |

## Tools

The project needs ngspice 45 with XSPICE d_cosim and the ivlng shim, Icarus Verilog 13, Python 3 with numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing check stands on the pending list, signoff/pending, which is printed at the end of CI.

## Commands

The whole set-up on a fresh machine takes two commands from the project root. The first runs the main job, the whole circuit at typical with its test controller in the loop: the search finds and latches a code, a 2.4 GHz tone is amplified into 50 ohms, and the gain and noise figure at the latched code are printed.

    make main

The second builds everything from source and runs the tests: the measurement code, the controller's testbench and its d_cosim smoke test, and then `signoff run signoff/frovane.toml` over every corner.

    make test

Both commands install the Python packages they import (numpy, pytest) when they are missing. CI runs `.ci/run`, which also installs missing Debian packages (make, python3, ngspice, iverilog) and then calls `make test`. A whole run takes about 18 minutes on 8 cores, most of it in the trim bench's 20 searches.
