# Column logic

The control logic of aarampcolumn is synthesisable SystemVerilog in `rtl/`. `row_sequencer` runs the wake-up count, the pixel pre-read and the 1060-clock row, and drives the ramp, the comparators' auto-zero and the pixel row controls. `column_counter` synchronises one comparator, counts by one and then by two from 512 + k, subtracts the offset code, adds the pedestal of 16 and clamps. `column_logic` joins one sequencer and 64 column counters and reads the codes out on a 10-bit bus. It is the block that the OpenROAD flow in `flow/` places and routes.

## Ports

### row_sequencer

| port | direction | width | function |
| --- | --- | --- | --- |
| clock | in | 1 | 100 MHz clock |
| reset_n | in | 1 | asynchronous reset, low active |
| enable | in | 1 | wake the block; low puts it in standby |
| trim_select | in | 3 | ramp trim code, registered to trim |
| bias_enable | out | 1 | bias cell enable, one clock after enable |
| fast_start | out | 1 | fast start of the heavy bias lines, the first 60 wake-up clocks |
| ready | out | 1 | wake-up done, high from wake-up clock 150 |
| select | out | 1 | the addressed pixel row's select |
| pixel_reset_b | out | 1 | the addressed pixel row's reset, low active |
| preread_select | out | 1 | pre-read select of every pixel row at once, from wake-up clock 16 until ready |
| preread_reset | out | 1 | pre-read reset of every pixel row at once, high for wake-up clocks 16 to 45 |
| auto_zero | out | 1 | comparator auto-zero |
| ramp_reset | out | 1 | SWRESET, holds the ramp at its reset level |
| ramp_offset | out | 1 | SWOFFSET, the lead's offset step |
| unit_enable | out | 16 | ramp unit enables, 0 to 7 fine, 8 to 15 added after the knee |
| trim | out | 3 | ramp trim segments |
| offset_window | out | 1 | offset conversion window |
| signal_window | out | 1 | signal conversion window |
| count | out | 10 | the count within each window |
| row_done | out | 1 | one clock after the last count of a row |

Parameters: FAST_START_CLOCKS = 60, WAKE_CLOCKS = 150, PREREAD_START = 16, PREREAD_RESET_CLOCKS = 30.

### column_counter

| port | direction | width | function |
| --- | --- | --- | --- |
| clock, reset_n | in | 1 each | as for the sequencer |
| compare | in | 1 | the comparator output, asynchronous; two flip-flops synchronise it |
| knee | in | 5, signed | the knee pin k, -16 to 15 |
| offset_window, signal_window, count, row_done | in | 1, 1, 10, 1 | from the sequencer |
| code | out | 10 | the row's output code, held until the next row is done |
| code_valid | out | 1 | high for the clock after row_done, when code is new |

### column_logic

| port | direction | width | function |
| --- | --- | --- | --- |
| clock, reset_n, enable, trim_select | in | 1, 1, 1, 3 | as for the sequencer |
| knee | in | 5, signed | the knee pin, shared by the 64 columns |
| compare | in | 64 | one comparator output for each column |
| bias_enable to trim | out | 30 | the sequencer's control outputs, as in its table |
| readout_code | out | 10 | one column's code a clock, column 0 first |
| readout_valid | out | 1 | high for the 64 clocks of a readout |
| readout_first | out | 1 | high with column 0 |

The readout starts three clocks after row_done and takes 64 clocks, well within the next row's 1060, because each column holds its code until that row is done.

## Wake-up and row timing

Clock 0 of the wake-up is the first clock with bias_enable high. A sensor's row driver applies preread_select and preread_reset to every pixel row at once, so that each pixel is selected while it is reset and none is lifted above VDD on its first select. The pre-read takes no clocks of its own, whatever the number of rows.

| wake-up clocks | action |
| --- | --- |
| 0 to 59 | fast_start high; auto_zero high through the whole wake-up |
| 16 to 45 | preread_select and preread_reset high: every pixel row selected and reset |
| 46 to 149 | preread_select high: every pixel row selected, the column lines settle on the reset level |
| 150 | ready high, preread_select low, select high: the first row starts |

The first row starts at its clock 1, since its clock 0 is the last wake-up clock.

| row clocks | phase | outputs |
| --- | --- | --- |
| 0 to 47 | select | select high, ramp_reset high |
| 48 to 79 | auto-zero | auto_zero high (from wake-up to clock 79 in the first row) |
| 80 to 83 | release | auto_zero low; ramp_reset low from clock 82 |
| 84 to 99 | offset lead | ramp_offset high, units on dump |
| 100 to 227 | offset conversion | unit_enable[7:0], offset_window, count 0 to 127 |
| 228 to 275 | ramp and pixel reset | ramp_reset high, ramp_offset low; pixel_reset_b low for clocks 236 to 251 |
| 276 to 291 | signal lead | ramp_reset low; ramp_offset high from clock 277 |
| 292 to 1059 | signal conversion | unit_enable[7:0], signal_window, count 0 to 767; unit_enable[15:8] from clock 804 |

## Codes

A trip at count n gives n below the switch at 512 + k and 2n - 512 - k from it. The code is that value less the offset code plus 16, clamped to 0 to 1023. A signal that never trips gives 1023, a signal still low at the first count gives 0, and an offset that never trips counts as 128. The model's code law, `model/code_law.py`, states the same law, and the logic bench holds the RTL to it.

## Logic bench

`tb/logic_bench.py` writes 1280 conversion cases with a fixed seed into the run folder (`cases.txt`, each case's stimulus and the model's code), runs the self-checking bench `tb/logic_tb.sv` in Icarus on `column_logic`, and reads every code back through the readout bus. It then runs the reset test `tb/reset_tb.sv`. Run both with `make logic`, or as signoff judges them with:

```
signoff sim signoff/aarampcolumn.toml logic --corner tt
```

Each of the 20 rows has 64 cases at one knee pin, and the pins run through 7, 0, -16, 15, -1, 3, -8, 11, 1 and -5. The bench drives each comparator from its own copy of the row table, not from the sequencer's windows, so that a slip of the sequencer shows as wrong codes.

| cases in every row | covers |
| --- | --- |
| 9 | every trip count from 4 below the switch at 512 + k to 4 past it |
| 4 and 4 | trips in the fine and the coarse segment |
| 1 | comparator low as both leads start, high within them |
| 3 | signal low through its whole lead (code 0), through all but its last clock (code 0), and through all but its last two (counted) |
| 2 | offset low through its lead (offset 0), and an offset that never trips |
| 3 | over-range (never trips), full scale at the last count with a small offset (clamped to 1023), and trips in the last 13 counts |
| 4 | a signal below its offset (clamped to 0), a signal that falls in one of its lead's last two clocks, an offset that falls in its lead's last clock |
| 34 | random cases over the whole range, with random lead levels |

A run that compares fewer than 1000 codes, crashes or prints a line that the script cannot read prints no figure and exits non-zero.

The reset test asserts reset with every input unknown, the clock too, then runs the clock in reset with the inputs unknown and then random, and releases reset under random inputs. At each step it checks every output of `row_sequencer`, `column_counter` and `column_logic` for unknown or floating bits, and it prints their count as unknown_outputs.

The fault `tests/faults/count_by_two_early.patch` starts the count by two one clock early in a copy. The bench then reads a code one low at the count just below the switch, at least once in every row.

| run | figure | result |
| --- | --- | --- |
| `signoff sim signoff/aarampcolumn.toml logic --corner tt` | logic.mismatches | 0 of 1280 codes |
| the same | logic.unknown_outputs | 0 |
| the fault count_by_two_early, planted by signoff's fault check (`signoff run` with `--only faults` on a copy of the configuration that holds this fault alone) | logic.mismatches | 22, so logic_bench fails |

The bench takes about 17 s on one core.

## Flow

`flow/flow.py` takes `column_logic` through the stock OpenROAD flow under `$FLOW_HOME` for sky130hd into `build/flow/`, with `flow/config.mk` and `flow/column_logic.sdc`. The flow repairs the slow corner (ss, 1.60 V, 100 C) and the fast corner (ff, 1.95 V, -40 C) together. The script then times the routed block at each corner alone from the flow's extracted parasitics, with a 5% derate on every cell and net delay, counts the router's DRC violations and the antenna violations of the final block, and prints worst_slack_ns and violations. It fails when a report is missing. Run it with `make flow`, or as signoff judges it with:

```
signoff sim signoff/aarampcolumn.toml flow --corner tt
```

The SDC budgets 2 ns of each period outside the block for the control inputs and the outputs, and it bounds each comparator input to its synchroniser by 5 ns with no hold check, since a comparator switches at any time. `flow/report.tcl` keeps the worst paths of each corner in `build/flow/report_slow.log` and `report_fast.log`.

The figures below come from `python3 flow/flow.py` on commit 04844c8, which took 50.6 minutes with OpenROAD on two threads, 39.5 of them in detailed routing.

| figure | slow corner | fast corner |
| --- | --- | --- |
| worst setup slack | 0.998 ns | 4.673 ns |
| worst hold slack | 0.496 ns | 0.119 ns |

| figure | value |
| --- | --- |
| flow.worst_slack_ns | 0.1185 ns (hold, fast corner) |
| flow.violations | 0 (0 routing DRC, 0 antenna nets) |
| die | 514 by 514 um, 45% core utilization before repair, 51% after |
| cells | 12,458, of them 2,244 flip-flops |

Detailed routing takes most of the time. Each of its passes begins with a pin access of about 4.7 minutes, and the flow's antenna repair after routing inserted diodes and routed the block again twice. `signoff sim signoff/aarampcolumn.toml flow --corner tt` on commit b34ab47 gave the same figures in 57.5 minutes. An antenna margin of 20% after global routing (a POST_GLOBAL_ROUTE_TCL hook) still left 4 antenna violations to that repair, so it was not kept. Set FLOW_THREADS to give OpenROAD more than its default of two threads where the cores are free.

![column_logic routed](column_logic_layout.png)

`make flow-picture` renders the picture from the routed GDS that `make flow` leaves.
