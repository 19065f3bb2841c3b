# Trim controller

The trim controller (`rtl/trim_ctrl.sv`) sets the four-bit DAC code of the CS path in test mode. A rising edge of `test_en` starts a successive-approximation search against the on-chip comparator, and the result stays on `code` until the next search, a reset or a scan load. The DAC follows `code` directly, so `code` only ever takes the values of the search itself. A six-bit shadow register lets a tester read the result or load a code through three pins without touching the live bits.

The controller runs from the 10 MHz test clock (100 ns period). Every output is registered and changes on a rising edge of `clk`.

## Ports

| Port | Direction | Width | Reset | Description |
| --- | --- | --- | --- | --- |
| `clk` | in | 1 | | Test clock, 10 MHz |
| `rst_n` | in | 1 | | Asynchronous reset, active low |
| `test_en` | in | 1 | | A rising edge starts one search |
| `scan_en` | in | 1 | | Shifts the shadow register while high |
| `scan_in` | in | 1 | | Serial data into the shadow register |
| `scan_load` | in | 1 | | Copies the shadow register into the live bits while `scan_en` is low |
| `cmp` | in | 1 | | Comparator output, 1 when the CS path reads too strong |
| `az` | out | 1 | 0 | Comparator auto-zero |
| `cmp_clk` | out | 1 | 0 | Comparator regeneration clock |
| `code` | out | 4 | 8 (`1000`) | DAC code |
| `done` | out | 1 | 0 | Search finished |
| `fail` | out | 1 | 0 | Search ended at a limit of the range |
| `scan_out` | out | 1 | 0 | Serial data out of the shadow register |

The module declares its inputs first and its outputs second, in the order above, because the d_cosim vectors follow that order.

The tester drives `test_en` in step with `clk`, and it must meet setup to the rising edge like any synchronous input. It is sampled without a synchroniser to keep auto-zero on the first edge. If `test_en` is already high when `rst_n` is released, a search starts on the first clock after reset.

## Search sequence

Edge 0 is the first rising edge of `clk` that samples `test_en` high after it was low. Cycle n is the clock period that follows edge n.

| Cycles | Phase | `az` | `cmp_clk` | `code` |
| --- | --- | --- | --- | --- |
| 0, 1 | Auto-zero | 1 | 0 | 8 |
| 2, 3 | Trial of bit 3 | 0 | 0, then 1 | `1000` |
| 4, 5 | Trial of bit 2 | 0 | 0, then 1 | `b100` |
| 6, 7 | Trial of bit 1 | 0 | 0, then 1 | `bb10` |
| 8, 9 | Trial of bit 0 | 0 | 0, then 1 | `bbb1` |
| 10, 11 | Range check | 0 | 0, then 1 | final code |
| 12 onwards | Done | 0 | 0 | final code |

In the table, `b` stands for a bit already decided. In the first cycle of a trial the trial bit is set and the lower bits are 0. In the second cycle `cmp_clk` is high for exactly one clock, and the comparator regenerates on its rising edge and holds `cmp` afterwards. On the edge that ends the second cycle the controller samples `cmp` and drops `cmp_clk`. When `cmp` is 1 the trial bit is cleared, and when it is 0 the bit is kept. The same edge sets the next trial bit, so the code steps straight from one trial value to the next.

Each search gives five `cmp_clk` pulses (four decisions and the range check). The range check repeats the two cycles at the final code with the code unchanged, and `fail` is set on edge 12 as follows.

| Final code | `cmp` in the range check | `fail` |
| --- | --- | --- |
| 0 | 1 (still too strong) | 1 |
| 15 | 0 (still too weak) | 1 |
| any other case | | 0 |

`done` rises on edge 12, which is 1.2 to 1.3 µs after `test_en` rises. `code`, `done` and `fail` stay latched when `test_en` falls. A search runs once per rising edge of `test_en`, and holding `test_en` high does not repeat it. A new rising edge clears `done` and `fail` and starts again from code 8. For a comparator with `cmp = 1` whenever the code exceeds a balance point B, the search returns floor(B) for B between 0 and 15.

## Scan register

The shadow register holds `{done, fail, code[3:0]}`, with `done` in bit 5 and `code[0]` in bit 0.

| `scan_en` | `scan_load` | On each rising edge of `clk` |
| --- | --- | --- |
| 0 | 0 | The shadow copies the live `{done, fail, code}` |
| 1 | any | The shadow shifts towards bit 5, `scan_in` enters bit 0 and bit 5 leaves on `scan_out` |
| 0 | 1 | The live `{done, fail, code}` take the shadow contents and the shadow holds |

`scan_out` is registered and shows bit 5 of the shadow as it was before each edge. Shifting never changes the live bits, so a read that shifts zeros in leaves the amplifier at its trimmed code. A load also ends a search in progress. Because the shadow holds during a load, `scan_load` may stay high for several clocks without effect after the first.

### Reading the result

1. Keep `scan_load` low and `scan_en` low for at least one clock after `done` rises.
2. Raise `scan_en` and apply six clocks. After rising edges 1 to 6, `scan_out` shows `done`, `fail`, `code[3]`, `code[2]`, `code[1]` and `code[0]` in that order. Sample it before the following rising edge (the falling edge is a good point).
3. Lower `scan_en`. The next clock refreshes the shadow from the live bits.

### Loading a code

1. Raise `scan_en` and shift six bits, the bit meant for `done` first and `code[0]` last.
2. Lower `scan_en` and raise `scan_load` for the same clock edge. The six bits become the live `{done, fail, code}` on that edge.
3. Lower `scan_load`.

Note that a clock with both `scan_en` and `scan_load` low between steps 1 and 2 overwrites the shifted bits with the live ones, and the load then writes back the old values.

## Trim procedure

1. Power the part at 1.2 V with `rst_n`, `test_en`, `scan_en` and `scan_load` low, and run `clk` at 10 MHz.
2. Release `rst_n`. The code is 8 (mid-scale).
3. Raise `test_en` and wait at least 13 clocks (1.3 µs).
4. Read `done`, `fail` and `code` on their pins or through the scan register.
5. When `fail` is 1 the search ended at code 0 or 15 and the part is out of trim range. The code can still be set by a scan load if the test plan calls for one.
6. Lower `test_en`. The code is kept until the next search, reset or scan load.

## Simulation

The commands below run from the project root.

| Command | What it does |
| --- | --- |
| `make rtl` | Compiles `build/rtl/trim_ctrl.vvp` for d_cosim |
| `make test-logic` | Runs the logic testbench `tests/logic/frovane_logic_tb.sv` against the real-number model |
| `signoff sim signoff/frovane.toml logic` | Runs the same testbench as the sign-off bench `logic` |
| `make test-cosim` | Runs the d_cosim smoke deck at balances 6.5 and 20 |

### Logic testbench

The testbench closes the loop through the real-number model of the amplifier (`model/frovane_model.sv` with its tt parameter set, `model/tt/frovane_params.svh`). The controller's `code`, `az` and `cmp_clk` drive the model, and `cmp` comes from the model's own detectors and auto-zeroed comparator. The tone is 2.4 GHz at -30 dBm available power from 50 Ω, which is a 20 mV emf amplitude.

At the start a second model instance is stepped through all 16 codes to read the detector balance (y-tap tone over dn-tap tone, in dB). The bench then uses the model's `tap_error_db` input to shift the whole curve, so that it crosses 0 dB exactly where we want the search to end. The expected result is the largest code whose balance is not above 0 dB. `fail` is expected when no code qualifies (balance already above 0 dB at code 0) or when code 15 still does. Because the balance is read at every run, a new parameter set needs no change to the bench, but the bench counts a failure if the balance falls from one code to the next.

| Search | Crossing placed | Expected |
| --- | --- | --- |
| Inside the range | midway between codes k and k+1, for k = 0 to 14 | code k, `fail` 0 |
| Below the range | half a step and six steps below code 0 | code 0, `fail` 1 |
| Above the range | half a step above code 15 | code 15, `fail` 1 |
| Tone off | none, the detector offset alone is left and auto-zero cancels it | code 15, `fail` 1 |

Every search is followed cycle by cycle against the sequence table above: `az` in cycles 0 and 1, `cmp_clk` high in cycles 3, 5, 7, 9 and 11 (five pulses), the trial code of each cycle and `done` from cycle 12. `done` must rise between 1.2 and 1.3 µs after `test_en`. The bench also covers the following cases.

- After `test_en` falls, the balance is moved to place each of the 16 codes in turn. The result must stay latched, and `az` and `cmp_clk` must stay low.
- Holding `test_en` high must not repeat the search, and a new rising edge must start one.
- A scan read must return `{done, fail, code}` after a good and after a failed search, and leave the live bits unchanged.
- A scan load must set the chosen code, also with `scan_load` held for several clocks, and `scan_load` during a shift must have no effect.
- At power-up, during reset and one clock after reset (before any search and again in the middle of one), every output of trim_ctrl must be 0 or 1.

An unknown output bit in the reset test counts in `reset_x`, and the reset values (code 8, every other output 0) are compared once every bit is known. Every other failed check counts in `failures`. The bench prints both counts as its last lines, `failures = N` and `reset_x = N`, and stops itself after 4000 clock cycles, which counts as a failure.

`benches/logic.py` compiles the bench with `iverilog -g2012 -Wall -I model/tt`, runs it in vvp and prints the log. It exits non-zero when the compile or the simulation fails, takes more than 600 s or leaves out a result line. `make test-logic` calls it with `--check`, which also fails unless both counts are 0. In sign-off the rows logic and logic_reset hold the two counts at 0. They run at tt alone, since nothing in the logic bench depends on process, supply or temperature.

| Figure | Value | Limit |
| --- | --- | --- |
| `logic.failures` | 0 | at most 0 |
| `logic.reset_x` | 0 | at most 0 |

These figures come from the model (tt parameter set) with the RTL of this revision, run by `signoff sim signoff/frovane.toml logic`. The log lists the balance read at each code. With the tt parameter set of this revision it runs from -0.83 dB at code 0 to 0.90 dB at code 15 in steps of 0.04 to 0.19 dB, and crosses 0 dB between codes 5 and 6.

The planted logic fault in signoff/frovane.toml (`tests/faults/range_check_wrong_end.patch`) pairs each end of the range check with the wrong comparator decision. On a patched copy the same command gives `failures = 7` and `reset_x = 0`: the searches that end at code 0 or code 15 report the wrong `fail`, and so does the scan read of a failed search.

### Co-simulation lines

`ip/trim_ctrl_cosim.inc` contains the d_cosim instance, its bridges and their models, ready to include in a bench. The including deck must define `.param vdd`. The analog nodes are `clk`, `rst_n`, `test_en`, `scan_en`, `scan_in`, `scan_load` and `cmp` on the input side, and `az`, `cmp_clk`, `code0` to `code3`, `done`, `fail` and `scan_out` on the output side. The input bridges switch at `vdd/2`, the output bridges drive 0 and `vdd`, and every bridge has 100 ps edges.

The `.model` line refers to `$ROOT/build/rtl/trim_ctrl.vvp`, and `$ROOT` must be replaced before ngspice reads the file. ngspice lowers the case of `sim_args`, so the substituted path must not contain capitals. The Icarus shim maps a bus port most significant bit first, which is why `code3` leads `code0` in the d_cosim output vector. The vvp file is a plain Icarus compile of `rtl/trim_ctrl.sv` with `trim_ctrl` as the only root module, and ngspice loads `ivlng.vpi` itself.

### Smoke deck

`tests/cases/cosim_smoke.sp` drives the controller from a 10 MHz clock with 100 ps edges through 50 Ω, releases `rst_n` at 150 ns and raises `test_en` at 300 ns. The comparator stand-in rebuilds the code from the output bridges, compares it with a fixed balance and latches the result on the rising edge of `cmp_clk`. To run it by hand, we copy the deck and the substituted co-simulation lines into a run folder:

```sh
make rtl
mkdir -p build/logic/trim_ctrl_cosim
sed 's|\$ROOT|../../..|g' ip/trim_ctrl_cosim.inc > build/logic/trim_ctrl_cosim/trim_ctrl_cosim.inc
cp tests/cases/cosim_smoke.sp build/logic/trim_ctrl_cosim/
cd build/logic/trim_ctrl_cosim
ngspice -b cosim_smoke.sp
ngspice -b -D balance=20 cosim_smoke.sp
```

| Balance | `first_trial` | `az_cycles` | `code` | `done` | `fail` |
| --- | --- | --- | --- | --- | --- |
| 6.5 (deck default) | 8 | 2 | 6 | 1 | 0 |
| 20 | 8 | 2 | 15 | 1 | 1 |

In both runs `done` crosses `vdd/2` at about 1.526 µs, which is edge 12 at 1.525 µs plus the 1 ns output delay of d_cosim.

## Place and route

The controller goes through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) by one script, `flow/run_flow.sh`, with its inputs beside it in `flow/`. The script runs `make finish`, from synthesis to the merged GDS and the flow's OpenRCX extraction, and then times the routed block at each corner in an OpenROAD session of its own. Yosys reads `rtl/trim_ctrl.sv` with the flow's default frontend (`read_verilog -sv`) and keeps all 25 flip-flops. The flow's `make lvs` fails as installed, so the script leaves it out.

`make flow` runs the script in `build/flow`, and CI runs it as the bench `flow` of `signoff/frovane.toml` in the bench's own folder. It takes 75 to 90 s on two cores and exits non-zero when the flow, a timing session or the reading of a report fails. The run folder keeps the flow under `orfs/` with its log in `flow.log`, and for each corner the figures (`timing_slow.rpt`) and the worst paths (`paths_slow.rpt`).

### Constraints

| Constraint | Value |
| --- | --- |
| `clk` period | 100 ns |
| Input delay, every input but `clk` | 0 ns min, 20 ns max |
| Output delay, every output | 0 ns min, 20 ns max |
| Input drive | `sg13g2_buf_4` |
| Output load | 10 fF |
| Timing derate | 0.95 early, 1.05 late, on cells and nets |

`rst_n` is timed like the other inputs, so its release gets recovery and removal checks against `clk`. Once the clock tree is built, the port delays count from the mean clock arrival at the registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`). The SDC must then be read again, so we skip the repair in the stock CTS step (SKIP_CTS_REPAIR_TIMING = 1) and repair in `flow/post_cts.tcl` after reading it.

### Corners

The flow repairs setup and hold at both corners together (CORNERS = slow fast) with a hold margin of 0.1 ns. The figures are timed one corner at a time on the final database, with the SDC above and its 5 % derate:

| Corner | Liberty |
| --- | --- |
| slow | `sg13g2_stdcell_slow_1p08V_125C.lib` |
| fast | `sg13g2_stdcell_fast_1p32V_m40C.lib` |

The flow extracts with one set of rules (the platform's RCX_RULES), so both corners read the same `6_final.spef`. A few settings follow from the kit. The Liberty fanout limit of 8 binds the clock tree too, so the leaf clusters hold at most 8 sinks (CTS_CLUSTER_SIZE) and the root gets a buffer distance of 100 µm (CTS_BUF_DISTANCE). The platform's tracks on Metal1 to Metal5 miss the cells' grid, so `flow/make_tracks.tcl` puts them on 0.48 µm across and 0.42 µm up, with a global routing adjustment of 0.3. The fill leaves out the decap cells.

### Figures

The figures come from the extracted layout of the routed block, by `signoff sim signoff/frovane.toml flow`, which runs the bench once with no corner (its rows sit at tt). `make flow` prints the same numbers, and the flow's own `6_finish.rpt` agrees (77.94 ns and 0.14 ns).

| Figure | Value | Corner | Limit |
| --- | --- | --- | --- |
| `violations` | 0 | | at most 0 |
| `setup_slack_ns` | 77.947 ns | slow | at least 0 ns |
| `hold_slack_ns` | 0.146 ns | fast | at least 0 ns |

`violations` adds the routing DRC violations that detailed routing leaves (`5_route_drc.rpt`) to the nets that break an antenna rule after routing (`drt_antennas.log`). Both reports are empty on a clean route, so `flow/flow_reports.py` also reads the route log and fails unless its last counts match the reports. The worst setup path runs from `test_en` into the step counter, and the worst hold path is the scan shift from `shadow[5]` into `scan_out`. The timing reports list the clock tree's three dummy loads as unannotated drivers, since their outputs drive no net, and any other unannotated driver fails the reading.

The routed block holds 173 cells without the fill (25 flip-flops, 106 gates, 8 inverters, 5 clock buffers and 29 buffers from repair) on a 125 µm square die at 34 % utilization.
