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
| `make test-logic` | Runs the Icarus testbench `tests/logic/trim_ctrl_tb.sv` |
| `make test-cosim` | Runs the d_cosim smoke deck at balances 6.5 and 20 |

The testbench ends with the lines `failures = N` and `reset_x = N`, and `make test-logic` fails unless both are 0. It also fails when the simulation does not reach `$finish` within its cycle bound or the time-out.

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
