# Crossing run

The sign-off corners pair the slow devices with high resistors and capacitors and the fast devices with low ones, and they tie each supply to one process corner. Supply and MIM value are independent, so those corners do not hold the extremes of the ramp and the column (see the architecture, section Ranges at the corners, and finding S2 of the design review). With the MIM low at 1.62 V the ramp starts at 1.31 V and swings about 576 mV, so the buffer, the reset driver and the column load see their lowest levels there.

The crossing run takes each block's shortest bench once to the crossings that the specification's ranges allow. It runs in CI after the main sign-off, and on its own with `make crossing`, from its own configuration `signoff/crossing.toml`, and holds the figures to the specification's own limits. The kit moves its resistors and capacitors together, so passives against transistors is taken as slow devices with low passives and fast devices with high passives.

## Corners

| corner | process | VDD | temperature | res and cap | case |
| --- | --- | --- | --- | --- | --- |
| ss_cold_mim_low | ss | 1.62 V | -20 C | low | slow and cold at low supply with the MIM low, the widest ramp at the lowest reset level |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low | fast and hot at low supply |
| ff_cold_mim_high | ff | 1.98 V | -20 C | high | fast at high supply with the MIM high, the narrowest ramp from the highest top |
| ss_hot_mim_low | ss | 1.62 V | 85 C | low | slow and hot at low supply with the MIM low |

## Benches and rows

| bench | deck | row | limit |
| --- | --- | --- | --- |
| ramp | `benches/ramp.sp` | crossing_slope_ratio | 1.97 to 2.03 |
| ramp | `benches/ramp.sp` | crossing_ramp_inl_fine | at most 0.5 LSB |
| ramp | `benches/ramp.sp` | crossing_ramp_inl_coarse | at most 0.5 LSB |
| stability | `benches/stability.sp` | crossing_buffer_stability | at least 50 deg |
| wakeup | `benches/wakeup.sp` | crossing_wakeup | at most 2 us |
| pixel_dc | `benches/pixel_dc.sp` | crossing_select_overdrive | at least 0.150 V |
| pixel_dc | `benches/pixel_dc.sp` | load_floor | at most 2% |

The first five rows copy the specification's limits for slope_ratio, ramp_inl_fine, ramp_inl_coarse, buffer_stability and wakeup. The select overdrive row comes from finding F2 of the design review, section Review of the first cut, and the load_floor row from finding W6, section Review of the whole circuit.

The pixel_dc bench sweeps the photodiode node of a selected pixel from VDD to 0 V in 5 mV steps. The column runs through the real column load, biased from the bias cell with the bench 1 uA reference, and a second, deselected pixel sits on the same column at its reset level. The bench prints the select's overdrive and the column level with the pixel at its reset level, the gain from photodiode to column over the first 100 mV below reset and from 0.25 V to 0.35 V below reset, and the column load's current at a column of 0.20 V against its current with the pixel at its reset level (load_current_error_pct, the size of that change in percent). It fails when any of these cannot be measured.

## Running it

From the project's root, run:

```
make crossing
```

The target netlists the cells, runs `signoff run signoff/crossing.toml`, and keeps its table and figures in `build/crossing/`. The benches take about 8 minutes on two cores. The run is signed off only when its last line reads SIGNOFF PASS, and the target fails when a row is missed.

## Results

The figures below come from the schematic netlists (estimated wire loads, no extracted layout) of the cells at commit 8500673, with `benches/pixel_dc.sp` added. They were made by the run `signoff run signoff/crossing.toml -j 2`, which ended in SIGNOFF PASS. Note that the specification holds the ramp INL on the extracted core, so these INL figures are the schematic's.

| row | corner | figure | limit | result |
| --- | --- | --- | --- | --- |
| crossing_slope_ratio | ss_cold_mim_low | 1.9987 | 1.97 to 2.03 | met |
| crossing_slope_ratio | ff_hot_low_supply | 1.9928 | 1.97 to 2.03 | met |
| crossing_slope_ratio | ff_cold_mim_high | 1.9975 | 1.97 to 2.03 | met |
| crossing_slope_ratio | ss_hot_mim_low | 1.9964 | 1.97 to 2.03 | met |
| crossing_ramp_inl_fine | ss_cold_mim_low | 0.005 LSB | at most 0.5 LSB | met |
| crossing_ramp_inl_fine | ff_hot_low_supply | 0.023 LSB | at most 0.5 LSB | met |
| crossing_ramp_inl_fine | ff_cold_mim_high | 0.003 LSB | at most 0.5 LSB | met |
| crossing_ramp_inl_fine | ss_hot_mim_low | 0.005 LSB | at most 0.5 LSB | met |
| crossing_ramp_inl_coarse | ss_cold_mim_low | 0.065 LSB | at most 0.5 LSB | met |
| crossing_ramp_inl_coarse | ff_hot_low_supply | 0.120 LSB | at most 0.5 LSB | met |
| crossing_ramp_inl_coarse | ff_cold_mim_high | 0.088 LSB | at most 0.5 LSB | met |
| crossing_ramp_inl_coarse | ss_hot_mim_low | 0.186 LSB | at most 0.5 LSB | met |
| crossing_buffer_stability | ss_cold_mim_low | 71.0, 86.1, 58.9 deg | at least 50 deg | met |
| crossing_buffer_stability | ff_hot_low_supply | 71.1, 85.7, 59.3 deg | at least 50 deg | met |
| crossing_buffer_stability | ff_cold_mim_high | 72.2, 76.4, 70.8 deg | at least 50 deg | met |
| crossing_buffer_stability | ss_hot_mim_low | 69.6, 84.4, 55.6 deg | at least 50 deg | met |
| crossing_wakeup | ss_cold_mim_low | 0.874 us | at most 2 us | met |
| crossing_wakeup | ff_hot_low_supply | 0.981 us | at most 2 us | met |
| crossing_wakeup | ff_cold_mim_high | 0.903 us | at most 2 us | met |
| crossing_wakeup | ss_hot_mim_low | 0.845 us | at most 2 us | met |
| crossing_select_overdrive | ss_cold_mim_low | 0.602 V | at least 0.150 V | met |
| crossing_select_overdrive | ff_hot_low_supply | 0.809 V | at least 0.150 V | met |
| crossing_select_overdrive | ff_cold_mim_high | 0.993 V | at least 0.150 V | met |
| crossing_select_overdrive | ss_hot_mim_low | 0.778 V | at least 0.150 V | met |

The three phase margins are the buffer with auto-zero closed, the buffer with auto-zero open and the reset driver, in that order. The reset driver has the least margin at low supply with the MIM low (55.6 deg at ss_hot_mim_low).

The same run printed the ramp's range and the pixel's transfer:

| corner | fine slope | ramp top | ramp bottom | column reset | gain near reset | gain mid-range |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold_mim_low | 53.8 mV/us | 1.309 V | 0.757 V | 0.835 V | 0.889 | 0.879 |
| ff_hot_low_supply | 59.1 mV/us | 1.317 V | 0.712 V | 0.937 V | 0.886 | 0.878 |
| ff_cold_mim_high | 46.8 mV/us | 1.598 V | 1.119 V | 1.221 V | 0.903 | 0.896 |
| ss_hot_mim_low | 54.9 mV/us | 1.310 V | 0.748 V | 0.876 V | 0.883 | 0.875 |

The buffered ramp ends at 0.712 V at ff_hot_low_supply, 8 mV under the 0.72 V that the architecture (section Ranges at the corners) gives as the lower end of the buffer's range, and the coarse-segment INL there is still 0.12 LSB.

Once ramp_core was drawn, the crossing configuration simulates its extracted layout. The ramp bench was run again at each crossing on the extracted core (the other blocks still schematics), one corner at a time with `signoff sim signoff/crossing.toml ramp --corner CORNER --samples 0`, and every ramp row was met:

| corner | slope ratio | fine INL | coarse INL | fine slope | ramp bottom |
| --- | --- | --- | --- | --- | --- |
| ss_cold_mim_low | 1.9987 | 0.005 LSB | 0.065 LSB | 52.8 mV/us | 0.768 V |
| ff_hot_low_supply | 1.9904 | 0.025 LSB | 0.151 LSB | 58.1 mV/us | 0.723 V |
| ff_cold_mim_high | 1.9969 | 0.003 LSB | 0.124 LSB | 46.1 mV/us | 1.126 V |
| ss_hot_mim_low | 1.9958 | 0.005 LSB | 0.237 LSB | 53.9 mV/us | 0.758 V |

## Column load from 0.20 V

The architecture (section Ranges at the corners) asks the column load to work from a column of 0.20 V. The first-cut load, a W=1 L=1 cascode on a W=6 L=2 sink, left its 2% band at a column of 0.21 to 0.26 V. The load now stacks two W=12 L=2 sinks under a W=3 L=0.5 cascode, with vcasn unchanged, and the load_floor row holds its current at a column of 0.20 V within 2% of its current at the reset level. The figures below come from the schematic, by `signoff sim signoff/crossing.toml pixel_dc --corner CORNER` at each crossing, and not yet from a CI run:

| corner | load current at the reset level | at 0.20 V | change | lowest column within 2% |
| --- | --- | --- | --- | --- |
| ss_cold_mim_low | 2.741 uA | 2.727 uA | 0.51% | 0.143 V |
| ff_hot_low_supply | 2.737 uA | 2.706 uA | 1.14% | 0.175 V |
| ff_cold_mim_high | 2.695 uA | 2.683 uA | 0.47% | 0.141 V |
| ss_hot_mim_low | 2.798 uA | 2.761 uA | 1.32% | 0.179 V |

The lowest column in use, the column reset less the ramp's swing, stays near 0.28 V or above at every crossing, so the load keeps its current over the whole conversion range.
