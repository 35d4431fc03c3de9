# Column logic

The control logic of aarampcolumn is synthesisable SystemVerilog in `rtl/`. `row_sequencer` runs the wake-up count, the pixel pre-read and the 1060-clock row, drives the ramp, the comparators' auto-zero and the pixel row controls, and counts each conversion window. Each column has a `column_latch`: a synchroniser and the two counts that the column latches from that shared count. `column_readout` is the readout path that the 64 columns share: it applies the two-slope law with the knee pin, subtracts the offset, adds the pedestal and clamps, one column a clock. `column_logic` joins one sequencer, 64 column latches and the readout, and puts the codes on a 10-bit bus. It is the block that the OpenROAD flow in `flow/` places and routes, as a strip under the columns. The package `column_counts` holds the law's constants and the layout of one column's counts.

## Structure

At the first low synchronised sample of each window a column keeps the shared count, and at the first count of a window it starts again, so no column needs a clear between rows. A column holds 22 flip-flops:

| state | bits | meaning |
| --- | --- | --- |
| synchroniser | 2 | two flip-flops on the comparator output, reset high |
| offset_count | 7 | the count of the offset conversion at the trip, 0 to 127 |
| offset_tripped | 1 | low for a comparator that never trips, which the readout takes as 128 |
| signal_count | 10 | the count of the signal conversion at the trip, 0 to 767 |
| signal_tripped | 1 | low for a comparator that never trips, which reads 1023 |
| signal_zero | 1 | high for a comparator still low at the first count, which reads 0 |

The latches of the 64 columns form a chain towards column 0. From the clock after a row's last count (row_done) every column passes its counts to its neighbour, one column a clock for 64 clocks, and the readout takes the counts of column 0's latch each clock. The chain needs only wires from one column to the next, where a multiplexer of 64 columns would run 20 wires from every column along the 960 um strip. Shifting overwrites the latches, which the next row's first counts set again.

The readout takes every column's counts once, before the next row's offset conversion latches again, so each column keeps one copy. The chain hands column 63's counts to the readout at clock 63 of the next row, 37 clocks before that row's offset conversion counts 0 at clock 100, and the bus carries the last code at clock 66. A second copy would add 1,280 flip-flops and buy nothing at this row timing.

The knee pin is registered on every clock of the signal conversion, and the readout decodes a row with the pin held at its last count. A pin changed while the previous row is read out therefore applies only to the rows after it.

## Ports

### row_sequencer

| port | direction | width | function |
| --- | --- | --- | --- |
| clock | in | 1 | 100 MHz clock |
| reset_n | in | 1 | asynchronous reset, low active |
| enable | in | 1 | wake the block; low puts it in standby |
| trim_select | in | 3 | ramp trim code, registered to trim |
| bias_enable | out | 1 | bias cell enable, one clock after enable |
| fast_start | out | 1 | fast start of the heavy bias lines and the reset level's filter, the first 120 wake-up clocks |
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

Parameters: FAST_START_CLOCKS = 120, WAKE_CLOCKS = 150, PREREAD_START = 16, PREREAD_RESET_CLOCKS = 30.

### column_latch

| port | direction | width | function |
| --- | --- | --- | --- |
| clock, reset_n | in | 1 each | as for the sequencer |
| compare | in | 1 | the comparator output, asynchronous |
| offset_window, signal_window, count | in | 1, 1, 10 | from the sequencer |
| first_count | in | 1 | count is 0, decoded once for every column |
| shift | in | 1 | pass the counts one column towards column 0 |
| shift_in | in | 20 | the next column's counts (zeros behind column 63) |
| counts | out | 20 | this column's counts, in the layout of the table above |

### column_readout

| port | direction | width | function |
| --- | --- | --- | --- |
| clock, reset_n | in | 1 each | as for the sequencer |
| knee | in | 5, signed | the knee pin k, -16 to 15, registered through each signal conversion |
| signal_window | in | 1 | from the sequencer |
| last_count | in | 1 | the signal window's count 767, decoded once |
| head | in | 20 | column 0's counts |
| shift | out | 1 | high for the 64 clocks of a readout, from row_done on |
| code | out | 10 | one column's code a clock |
| code_valid, code_first | out | 1 each | code is new; code is column 0's |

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

## Wake-up and row timing

Clock 0 of the wake-up is the first clock with bias_enable high. A sensor's row driver applies preread_select and preread_reset to every pixel row at once, so that each pixel is selected while it is reset and none is lifted above VDD on its first select. The pre-read takes no clocks of its own, whatever the number of rows.

| wake-up clocks | action |
| --- | --- |
| 0 to 119 | fast_start high; auto_zero high through the whole wake-up |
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

## Readout timing

Clocks count from the first clock of the next row, when row_done is high.

| next row's clocks | action |
| --- | --- |
| 0 to 63 | shift high: the readout takes column c's counts from the head of the chain at clock c, and every column passes its counts on |
| 1 to 64 | the law's value, the offset and the flags of column c are registered at clock c + 1 |
| 2 to 65 | the clamped code of column c |
| 3 to 66 | readout_code carries column c at clock c + 3, with readout_valid high and readout_first high for column 0 |
| 100 | the next offset conversion's first count sets every column's offset count again |

The convert bench's logic (`benches/convert_logic.sv`) holds four column latches and the same readout, and shifts the four codes out two bits a clock from clock 2, as before. Run side by side with its former version in Icarus over eleven rows of random comparator edges, it gave the same output vector on every clock. `signoff sim signoff/aarampcolumn.toml convert --corner tt --samples 0` on commit 3d15223 (schematic, ramp_core extracted, 6.7 minutes) gave the figures of run F in the datasheet at tt: a code error of 1.967 LSB, a column power of 19.73 uW and a column drift of 0.344 LSB, and a knee error of 5.604 LSB against the law at k = 0, as before the change.

## Codes

A trip at count n gives n below the switch at 512 + k and 2n - 512 - k from it. The code is that value less the offset code plus 16, clamped to 0 to 1023. A signal that never trips gives 1023, a signal still low at the first count gives 0, and an offset that never trips counts as 128. The model's code law, `model/code_law.py`, states the same law, and the logic bench holds the RTL to it.

## Logic bench

`tb/logic_bench.py` writes 1280 conversion cases with a fixed seed into the run folder (`cases.txt`, each case's stimulus and the model's code), runs the self-checking bench `tb/logic_tb.sv` in Icarus on `column_logic`, and reads every code back through the readout bus. It then runs the reset test `tb/reset_tb.sv`. Run both with `make logic`, or as signoff judges them with:

```
signoff sim signoff/aarampcolumn.toml logic --corner tt
```

Each of the 20 rows has 64 cases at one knee pin, and the pins run through 7, 0, -16, 15, -1, 3, -8, 11, 1 and -5. The pin changes on the first clock of each row, while the previous row is still read out. The bench drives each comparator from its own copy of the row table, not from the sequencer's windows, so that a slip of the sequencer shows as wrong codes. Outside the windows each comparator rests low, high or toggles every clock, so that its latches must ignore it while the previous row is read out. The bench stops when the readout of a row does not start at clock 3 of the next row.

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

The reset test asserts reset with every input unknown, the clock too, then runs the clock in reset with the inputs unknown and then random, and releases reset under random inputs. At each step it checks every output of `row_sequencer`, `column_latch`, `column_readout` and `column_logic` for unknown or floating bits, and it prints their count as unknown_outputs.

The fault `tests/faults/count_by_two_early.patch` starts the readout's count by two one clock early in a copy. The bench then reads a code one low at the count just below the switch, once in every row.

| run | figure | result |
| --- | --- | --- |
| `signoff sim signoff/aarampcolumn.toml logic --corner tt` on commit 3d15223 | logic.mismatches | 0 of 1280 codes |
| the same | logic.unknown_outputs | 0 |
| `python3 tb/logic_bench.py` in a copy of commit 3d15223 with the fault applied by `patch -p1` (signoff's own fault check was not run) | logic.mismatches | 20, one in every row, so logic_bench fails |

The bench takes about 9 s on one core.

## Flow

`flow/flow.py` takes `column_logic` through the stock OpenROAD flow under `$FLOW_HOME` for sky130hd into `build/flow/`, with `flow/config.mk`, `flow/column_logic.sdc`, `flow/pins.tcl` and `flow/fastroute.tcl`. The die is a strip 960 um wide, 64 column pitches of 15 um, and 100.64 um high, with a core of 33 rows of cells. `flow/pins.tcl` puts each compare input on the top edge, on met2, at x = 7.5 + 15 i um, the centre of its own column, and the clock, the controls and the code bus on met3 along the left end, beside column 0, where the readout takes the counts. Each compare pin is 0.62 um wide, so that it covers a met2 track wherever the column's centre falls. The flow gives met1 40% less global routing capacity than the kit's 20% cut, so that fewer wires crowd the cell pins there.

The flow repairs the slow corner (ss, 1.60 V, 100 C) and the fast corner (ff, 1.95 V, -40 C) together. The script then times the routed block at each corner alone from the flow's extracted parasitics, with a 5% derate on every cell and net delay, counts the router's DRC violations and the antenna violations of the final block, checks that every compare input sits on the top edge at the centre of its column, and prints worst_slack_ns and violations. It fails when a report is missing or a pin is out of place. Run it with `make flow`, or as signoff judges it with:

```
signoff sim signoff/aarampcolumn.toml flow --corner tt
```

Set FLOW_THREADS to give OpenROAD more than its default of two threads. The script drops MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it calls the stock flow, because a calling make's job server runs the flow's stages out of order.

The SDC budgets 2 ns of each period outside the block for the control inputs and the outputs, and it bounds each comparator input to its synchroniser by 5 ns with no hold check, since a comparator switches at any time. `flow/report.tcl` keeps the worst paths of each corner in `build/flow/report_slow.log` and `report_fast.log`.

The figures below come from `FLOW_THREADS=4 python3 flow/flow.py` on commit 3d15223, on a machine that the other work left mostly idle.

| figure | slow corner | fast corner |
| --- | --- | --- |
| worst setup slack | 2.482 ns | 4.729 ns |
| worst hold slack | 0.512 ns | 0.124 ns |

| figure | value |
| --- | --- |
| flow.worst_slack_ns | 0.1235 ns (hold, fast corner) |
| flow.violations | 0 (0 routing DRC, 0 antenna nets) |
| die | 960 by 100.64 um; core 948.96 by 89.76 um (33 rows), 80% utilization after routing |
| cells | 6,683 after synthesis, 1,515 of them flip-flops; 6,647 routed, not counting fill, decap and tap cells |
| time | 9.1 minutes on four OpenROAD threads: detailed routing 5.8 (its pin access 1.1), global routing 1.3 (with a pin access of its own), the rest 2.0 |

The version with the law, the comparator and the subtractor in every column had 12,458 cells, 2,244 of them flip-flops, and took 50.6 minutes on two threads in a square die of 514 um. Pin access, which both routers begin with, now takes about a minute each on four threads.

The strip was made as low as it routes within a few minutes. Each height below was one run of `FLOW_THREADS=2 python3 flow/flow.py`; every one routed with no violation.

| rows | die height | utilization | worst slack | flow time on two threads | commit |
| --- | --- | --- | --- | --- | --- |
| 43 | 127.84 um | 62% | 0.130 ns | 14.3 minutes (detailed routing 9.7) | c30d08d with a first floorplan (no met1 cut, PLACE_DENSITY_LB_ADDON 0.2), not committed |
| 37 | 111.52 um | 71% | 0.141 ns | 12.0 minutes (detailed routing 7.9) | e2482b6 |
| 33 | 100.64 um | 80% | 0.1235 ns | 14.9 minutes (detailed routing 10.2) | 70e2d00 |
| 30 | 92.48 um | 87% | 0.131 ns | 25.2 minutes (detailed routing 21.1) | 645984a |

At 30 rows the detailed router's first pass took 13.6 minutes, and an antenna violation then needed six diodes and a second pass, 21.1 minutes in all, so the block stays at 33 rows. The run at 33 rows on four threads gave the same slacks and cell count as the run on two.

![column_logic routed](column_logic_layout.png)

`make flow-picture` renders the picture (metal 1 to 5) from the routed GDS that `make flow` leaves; this one is from the run on commit 3d15223.
