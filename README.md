# Frovane

Frovane is a 1 to 5 GHz single-ended noise-cancelling low-noise amplifier for the receive path of a multi-standard radio, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 105 C). A complementary common-gate pair matches the 50-ohm source, each device on its own DC source, and an active feedforward inverter boosts its transconductance, so the match needs a branch current of only 0.22 mA and the drain resistors can be 810 ohm. A complementary common-source stage, cascoded on both halves with its gates behind 4 pF, senses the same input node and cancels the common-gate stage's noise at an inverter combiner. A fixed load and a DC loop with its own small pMOS hold the output node at half the supply. A push-pull source follower drives 50 ohms. A constant-gm bias with start-up sets every current, and a 4-bit current DAC multiplies the common-source current by the same ratio at every code.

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

## Results

The core (cg_stage, feedforward, cs_stage, combiner) is drawn by layout/core.py and every bench simulates its extraction by Magic, capacitance only, with its parallel fingers merged back into devices of at most 12 fingers (doc/failures/extracted-fingers.md). The other cells are simulated from their schematics. The figures come from the CI run of this revision (`.ci/run`, which calls `make test`) on a clean clone of commit 88471ae on this machine on 2026-12-24. The trim row runs five mismatch samples at each corner. Rows not met stand on signoff/pending with their reasons. The datasheet (doc/datasheet.md) gives every row at every corner.

| Row | tt | Worst corner | Limit | Source | Status |
|---|---|---|---|---|---|
| Gain, S21 least over 1 to 5 GHz, reset code | 8.14 dB | 5.16 dB, ss_cold | at least 10 dB | extracted core, bench sparam | missed |
| Noise figure, greatest over 1 to 5 GHz, latched code | 6.67 dB | 7.70 dB, ss_hot | at most 5 dB | extracted core, bench func | missed |
| S11, greatest over 1 to 5 GHz | -11.9 dB | -9.7 dB, ss_cold | at most -7 dB | extracted core, bench sparam | met |
| IIP3, two tones at 2.35 and 2.45 GHz | -7.67 dBm | -8.71 dBm, ss_hot | at least -12 dBm | extracted core, bench iip3 | met |
| Latched code against the lowest-NF code, with mismatch | 1 to 11 codes | 4 of 20 samples with fail set | at most 1 code | extracted core, bench trim | out of reach (recorded in the specification's limits) |
| Bias settled after a 100 ns supply ramp | 414 ns | 646 ns, ss_cold | at most 1000 ns | extracted core, bench startup | met |
| Supply power, reset code | 15.2 mW | (tt only) | at most 30 mW | extracted core, bench power | met |
| Whole circuit at 2.4 GHz: search, latched code, tone gain | 14.3 dB, code 7 | 13.0 dB, ss_hot | at least 10 dB | extracted core, bench func | met |
| Stability, least Edwards-Sinsky mu over 0.1 to 20 GHz | 1.11 | 1.08, ff_cold | at least 1 | extracted core, bench sparam | met |
| Phase margin of the y DC loop | 94.7 deg | 89.8 deg, ss_cold | at least 60 deg | extracted core, bench stab | met |
| Real-number model against the transistors, gain at 2.4 GHz, codes 0, 8 and 15 | 0.126 dB | 0.129 dB, ff_cold | at most 0.5 dB | model, blocks on the extracted core, bench model | met |
| Logic bench around the model, failed checks | 0 | (tt only) | 0 | model and RTL in Icarus, bench logic | met |
| Logic bench, unknown output bits after reset | 0 | (tt only) | 0 | model and RTL in Icarus, bench logic | met |
| Controller after the OpenROAD flow: violations, setup and hold slack at slow and fast | 0, 77.9 ns, 0.146 ns | (one run) | 0, at least 0, at least 0 | routed logic, bench flow | met |
| Stretch: IIP2 | 5.28 dBm | 3.74 dBm, ff_cold | at least 15 dBm | extracted core, bench iip3 | missed |
| Stretch: noise figure at 2.4 GHz, latched code | 5.14 dB | (tt only) | at most 3.5 dB | extracted core, bench func | missed |

The project's own rows, from the same run:

| Row | tt | Worst corner | Limit | Source | Status |
|---|---|---|---|---|---|
| Code steps where the detector balance falls | 0 | 0 at every corner | at most 0 | extracted core, bench balance | met |
| Least rise of the balance a code | 0.166 dB | 0.093 dB, ss_hot | at least 0.1 dB | extracted core, bench balance | missed at ss_hot |
| wn·RDn against wp·RDp | 3.1 % | 7.9 %, ff_cold | at most 5 % | schematic core, bench oppoint | missed at ss_cold, ss_hot and ff_cold |
| Combiner and pair currents, code 0 to 15 | 0.29 % | 0.48 %, ss_hot | at most 2 % | schematic core, bench oppoint | met |
| DC level of y against half the supply | 6.4 mV | 9.4 mV, ff_cold | within 25 mV | schematic core, bench oppoint | met |
| Least rise of gm3 a code | 3.9 % | 2.6 %, ss_hot | at least 1 % | model's block runs on the extracted core, bench model | met |
| Drawn core's supply current (signoff/core.toml) | in window | in window at ss_cold and ff_cold | schematic figure within 25 % | extracted core, bench core_dc | met |

In the transient, which has no device noise, the search ends with done 1 and fail 0 at every corner (codes 7, 12, 11 and 3 at tt, ss_cold, ss_hot and ff_cold). With mismatch each sample latches one code above its own balance, and 4 of the 20 trim samples end with fail set at code 15 at the slow corners, where the amplifier's mismatch moves the balance past the top of the range (doc/failures/search-mismatch.md). Only one trimmed sample (tt sample 4, code 14) lies within one code of its lowest-NF code, which is code 15 in every sample. The core's own run (`signoff run signoff/core.toml`) ends SIGNOFF PASS core: DRC clean, LVS matched, and its planted layout fault caught by LVS. The pair's nMOS keeps its body on vss, since its own DC source leaves it enough headroom, so the drawn core holds no isolated p-well. The output follower's isolated p-well sits in the buffer, which is not drawn yet.

Revision 3 gave each CS gate 4 pF with its bottom plate on the gate and a cascode on both halves, which raised the CS stage's share of v(x) to 0.88 to 0.96 and cut C(y) to 331 to 355 fF on the extracted core. Against revision 2 the least S21 rose at tt and ff_cold (7.64 to 8.14 dB and 8.66 to 9.66 dB) but not at the slow corners (5.42 to 5.16 dB at ss_cold, 5.88 to 5.83 dB at ss_hot), and the worst NF fell by 0.77, 0.33, 0.72 and 0.73 dB at tt, ss_cold, ss_hot and ff_cold. The bound at ss_cold, each factor measured, is in doc/failures/gain-rolloff.md.

The planted faults in signoff/frovane.toml are all caught in the same run: the y loop's inputs swapped (row y_level), a DAC switch driven from the wrong polarity of its bit (row gm3_steps, from the model's block runs), and the controller's range check testing each end against the wrong decision (row logic). The layout fault (a missing via on dn) is caught by LVS in signoff/core.toml. The causes and the attempts so far are in doc/failures/, and the review of the plan with its records in doc/design_review.rst. The node record (doc/node_record.md, schematic and extracted core, `make node-record`) gives the match at x, the node transfer functions, the CS gate drive, C(y) by device, the noise shares and the stack margins at every corner. The CS sweep of the trim's placement is in doc/cs_sweep.md (schematic core, `make cs-sweep`), and the model's figures against code and over the band in doc/model_records.md (model, `make model-records`), each made on this revision.

![The drawn core](doc/img/core_layout.png)

## Layout of the repository

| Folder | Contents |
| --- | --- |
| ip/ | one SPICE subcircuit a file: the leaf cells and the levels core, sense and frovane |
| layout/ | the KLayout script that draws the core, the finger merge of its extraction, and their build fragment |
| rtl/ | the test controller, trim_ctrl.sv, and its build fragment |
| model/ | the real-number SystemVerilog model of the amplifier and its committed tt parameter set |
| flow/ | the test controller's OpenROAD flow: configuration, constraints, corner timing and the reading of its reports |
| benches/ | the ngspice testbenches, the search and trim drivers, and the measurement script |
| signoff/ | the sign-off configuration, the copy of the specification's limits and the pending list |
| tests/ | tests of the measurement code and of the controller |
| doc/ | the datasheet, the design review table, the controller and sense pages, and the design failure notes |

## Tools

The project needs ngspice 45 with XSPICE d_cosim and the ivlng shim, Icarus Verilog 13, KLayout 0.30 (for the core's layout), Python 3 with numpy and pytest (matplotlib for the datasheet plots only), the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD (for the controller's flow), and `signoff`, the sign-off command of this machine. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing check stands on the pending list, signoff/pending, which is printed at the end of CI.

## Commands

The whole set-up on a fresh machine takes two commands from the project root. The first runs the main job, the whole circuit at typical with its test controller in the loop: the search finds and latches a code, a 2.4 GHz tone is amplified into 50 ohms, and the gain and noise figure at the latched code are printed.

    make main

The second builds everything from source and runs the tests: the measurement code, the controller's testbench against the real-number model and its d_cosim smoke test, the drawn core with its own sign-off (`signoff run signoff/core.toml`), and then `signoff run signoff/frovane.toml` over every corner, with the model, the logic bench and the controller's OpenROAD flow.

    make test

Both commands install the Python packages they import (numpy, pytest) when they are missing. CI runs `.ci/run`, which also installs missing Debian packages (make, python3, ngspice, iverilog, klayout), stops with a message when the PDK, the OpenROAD flow (`$FLOW_HOME` with its Yosys and OpenROAD) or `signoff` is missing, and then calls `make test`. The CI runs of this revision took 1522 s (commit 88471ae), 1614 s and 1501 s (commit 2214d0f) on 8 cores, at or over the 25-minute aim. Most of it goes to the 24 searches of the func and trim benches, about six minutes each with this core against 4.8 minutes with the last one (doc/failures/search-duration.md).

Outside CI:

| Command | Writes |
|---|---|
| `make cs-sweep` | doc/cs_sweep.md, NF at 2.4 GHz against the CS stage's scale at tt |
| `make node-record` | doc/node_record.md, the match at x, node transfer functions, the CS gate drive, C(y) by device, noise shares and the stack margins at codes 0, 8 and 15, at every corner, schematic and extracted |
| `make crossings` | build/crossings, the shortest benches at the crossings of the supply, temperature and passive corners (doc/crossings.md) |
| `make layout-image` | doc/img/core_layout.png |
| `make flow` | build/flow, the controller's OpenROAD flow and its timing at slow and fast, which CI runs as the bench flow (doc/trim_ctrl.md) |
| `make model-params` | model/tt/frovane_params.svh, the model's tt parameter set that the logic bench reads, from the model bench at tt |
| `make model-records` | doc/model_records.md and build/model_records, the model's gain, NF and balance against all 16 codes and its IIP3 over the band at every corner |
| `python3 benches/plots.py build/signoff/frovane/spec build/model_records` | the datasheet plots in doc/img, from a sign-off run and the model records |
| `python3 benches/datasheet.py build/signoff/frovane --run-label LABEL` | the performance table of doc/datasheet.md, from a sign-off run |
