# Frovane

Frovane is a 1 to 5 GHz single-ended noise-cancelling low-noise amplifier for the receive path of a multi-standard radio, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 105 C). A complementary common-gate pair matches the 50-ohm source, each device on its own DC source, and an active feedforward inverter boosts its transconductance, so the match needs a branch current of only 0.22 mA and the drain resistors can be 810 ohm. A complementary common-source stage senses the same input node and cancels the common-gate stage's noise at an inverter combiner. A fixed load and a DC loop with its own small pMOS hold the output node at half the supply. A push-pull source follower drives 50 ohms. A constant-gm bias with start-up sets every current, and a 4-bit current DAC multiplies the common-source current by the same ratio at every code.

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

The core (cg_stage, feedforward, cs_stage, combiner) is drawn by layout/core.py and every bench simulates its extraction by Magic, capacitance only, with its parallel fingers merged back into devices of at most 12 fingers (doc/failures/extracted-fingers.md). The other cells are simulated from their schematics. The figures come from the sign-off run of this revision, `signoff run signoff/frovane.toml` as `make test` calls it, on this machine on 2026-12-23. The trim row runs five mismatch samples at each corner. Rows not met stand on signoff/pending with their reasons. The datasheet (doc/datasheet.md) gives every row at every corner.

| Row | tt | Worst corner | Limit | Source | Status |
|---|---|---|---|---|---|
| Gain, S21 least over 1 to 5 GHz, reset code | 7.64 dB | 5.42 dB, ss_cold | at least 10 dB | extracted core, bench sparam | missed |
| Noise figure, greatest over 1 to 5 GHz, latched code | 7.44 dB | 8.42 dB, ss_hot | at most 5 dB | extracted core, bench func | missed |
| S11, greatest over 1 to 5 GHz | -15.4 dB | -11.0 dB, ss_hot | at most -7 dB | extracted core, bench sparam | met |
| IIP3, two tones at 2.35 and 2.45 GHz | -6.48 dBm | -7.23 dBm, ss_hot | at least -12 dBm | extracted core, bench iip3 | met |
| Latched code against the lowest-NF code, with mismatch | 5 to 12 codes | 5 of 20 samples with fail set | at most 1 code | extracted core, bench trim | missed |
| Bias settled after a 100 ns supply ramp | 388 ns | 620 ns, ss_cold | at most 1000 ns | extracted core, bench startup | met |
| Supply power, reset code | 17.2 mW | (tt only) | at most 30 mW | extracted core, bench power | met |
| Whole circuit at 2.4 GHz: search, latched code, tone gain | 13.0 dB, code 6 | 11.4 dB, ss_hot | at least 10 dB | extracted core, bench func | met |
| Stability, least Edwards-Sinsky mu over 0.1 to 20 GHz | 1.11 | 1.08, ff_cold | at least 1 | extracted core, bench sparam | met |
| Phase margin of the y DC loop | 93.0 deg | 90.6 deg, ss_cold | at least 60 deg | extracted core, bench stab | met |
| Real-number model against the transistors, gain at 2.4 GHz, codes 0, 8 and 15 | 0.038 dB | 0.059 dB, ss_cold | at most 0.5 dB | model, blocks on the extracted core, bench model | met |
| Logic bench around the model, failed checks | 0 | (tt only) | 0 | model and RTL in Icarus, bench logic | met |
| Logic bench, unknown output bits after reset | 0 | (tt only) | 0 | model and RTL in Icarus, bench logic | met |
| Controller after the OpenROAD flow: violations, setup and hold slack at slow and fast | 0, 77.9 ns, 0.146 ns | (one run) | 0, at least 0, at least 0 | routed logic, bench flow | met |
| Stretch: IIP2 | 9.02 dBm | 7.06 dBm, ff_cold | at least 15 dBm | extracted core, bench iip3 | missed |
| Stretch: noise figure at 2.4 GHz, latched code | 5.68 dB | (tt only) | at most 3.5 dB | extracted core, bench func | missed |

The project's own rows, from the same run:

| Row | tt | Worst corner | Limit | Source | Status |
|---|---|---|---|---|---|
| Code steps where the detector balance falls | 0 | 2, ss_hot | at most 0 | extracted core, bench balance | missed at ss_hot |
| Least rise of the balance a code | 0.036 dB | -0.037 dB, ss_hot | at least 0.1 dB | extracted core, bench balance | missed |
| wn·RDn against wp·RDp | 1.3 % | 9.0 %, ss_cold | at most 5 % | schematic core, bench oppoint | missed at ss_cold and ff_cold |
| Combiner and pair currents, code 0 to 15 | 0.46 % | 0.61 %, ss_hot | at most 2 % | schematic core, bench oppoint | met |
| DC level of y against half the supply | 3.0 mV | 8.0 mV, ff_cold | within 25 mV | schematic core, bench oppoint | met |
| Least rise of gm3 a code | 3.0 % | 1.7 %, ss_hot | at least 1 % | model's block runs on the extracted core, bench model | met |
| Drawn core's supply current (signoff/core.toml) | in window | in window at ss_cold and ff_cold | schematic figure within 25 % | extracted core, bench core_dc | met |

The search ends with done 1 and fail 0 at every corner (codes 6, 13, 7 and 4 at tt, ss_cold, ss_hot and ff_cold). Of the 20 trim samples, 15 latch a code and 5 end with fail set. Only one trimmed sample (ff_cold sample 4, code 14) lies within one code of its lowest-NF code, which is code 13 to 15 in every sample. The core's own run (`signoff run signoff/core.toml`) ends SIGNOFF PASS core: DRC clean, LVS matched, and its planted layout fault caught by LVS. The pair's nMOS keeps its body on vss, since its own DC source leaves it enough headroom, so the drawn core holds no isolated p-well. The output follower's isolated p-well sits in the buffer, which is not drawn yet.

The planted faults in signoff/frovane.toml are all caught in the same run: the y loop's inputs swapped (row y_level), a DAC switch driven from the wrong polarity of its bit (row gm3_steps, from the model's block runs), and the controller's range check testing each end against the wrong decision (row logic). The layout fault (a missing via on dn) is caught by LVS in signoff/core.toml. The causes and the attempts so far are in doc/failures/, and the review of the plan with its records in doc/design_review.rst. The node transfer functions and noise shares at tt are in doc/node_record.md (schematic core, `make node-record`), the CS sweep of the trim's placement in doc/cs_sweep.md (schematic core, `make cs-sweep`), and the model's figures against code and over the band in doc/model_records.md (model, `make model-records`).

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

Both commands install the Python packages they import (numpy, pytest) when they are missing. CI runs `.ci/run`, which also installs missing Debian packages (make, python3, ngspice, iverilog, klayout), stops with a message when the PDK, the OpenROAD flow (`$FLOW_HOME` with its Yosys and OpenROAD) or `signoff` is missing, and then calls `make test`. `make test` took 23 minutes (1389 s) on 8 cores for this revision, most of it in the 24 searches of the func and trim benches (doc/failures/search-duration.md).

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
