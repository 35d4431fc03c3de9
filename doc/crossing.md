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

The target netlists the cells, runs `signoff run signoff/crossing.toml`, and keeps its table and figures in `build/crossing/`. Its benches took 192 s on 8 cores in CI's run on commit ba8821a. The run is signed off only when its last line reads SIGNOFF PASS, and the target fails when a row is missed.

## Results

The figures below come from CI's clean-clone run of `signoff run signoff/crossing.toml` on commit ba8821a, which ended in SIGNOFF PASS. ramp_core is simulated from its extracted layout in the ramp, stability and wakeup benches; every other cell is a schematic.

| row | limit | ss_cold_mim_low | ff_hot_low_supply | ff_cold_mim_high | ss_hot_mim_low |
| --- | --- | --- | --- | --- | --- |
| crossing_slope_ratio | 1.97 to 2.03 | 1.9987 | 1.9904 | 1.9969 | 1.9958 |
| crossing_ramp_inl_fine | at most 0.5 LSB | 0.005 LSB | 0.025 LSB | 0.003 LSB | 0.005 LSB |
| crossing_ramp_inl_coarse | at most 0.5 LSB | 0.065 LSB | 0.151 LSB | 0.124 LSB | 0.237 LSB |
| crossing_buffer_stability | at least 50 deg | 71.0, 86.1, 58.5 deg | 71.1, 85.7, 59.0 deg | 72.2, 76.4, 70.5 deg | 69.6, 84.4, 55.2 deg |
| crossing_wakeup | at most 2 us | 1.472 us | 1.568 us | 1.463 us | 1.522 us |
| crossing_select_overdrive | at least 0.150 V | 0.602 V | 0.809 V | 0.993 V | 0.778 V |
| load_floor | at most 2% | 0.51% | 1.14% | 0.47% | 1.32% |

The crossing_wakeup figures come from a later run, `signoff sim signoff/crossing.toml wakeup` on commit ac6ec5f, with the final level taken from the awake operating point and a second case of 1 ms of standby held for 2 ms; each is the worse of the two cases.

Every row is met. The three phase margins are the buffer with auto-zero closed, the buffer with auto-zero open and the reset driver, in that order; the reset driver has the least margin at low supply with the MIM low (55.2 deg at ss_hot_mim_low). No crossing meets the specification's 1 us stretch goal for wake-up, and neither does any sign-off corner (1.34 to 1.63 us); every one is within the 2 us that this row copies.

The same run printed the ramp's range and the pixel's transfer:

| corner | fine slope | ramp top | ramp bottom | column reset | gain near reset | gain mid-range |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold_mim_low | 52.8 mV/us | 1.309 V | 0.768 V | 0.834 V | 0.889 | 0.880 |
| ff_hot_low_supply | 58.1 mV/us | 1.317 V | 0.723 V | 0.937 V | 0.886 | 0.879 |
| ff_cold_mim_high | 46.1 mV/us | 1.598 V | 1.126 V | 1.220 V | 0.903 | 0.896 |
| ss_hot_mim_low | 53.9 mV/us | 1.310 V | 0.758 V | 0.876 V | 0.883 | 0.876 |

The buffered ramp ends at 0.723 V at ff_hot_low_supply, just above the 0.72 V that the architecture (section Ranges at the corners) gives as the lower end of the buffer's range, and the coarse-segment INL there is 0.15 LSB.

## Column load from 0.20 V

The architecture (section Ranges at the corners) asks the column load to work from a column of 0.20 V. The first-cut load, a W=1 L=1 cascode on a W=6 L=2 sink, left its 2% band at a column of 0.21 to 0.26 V. The load now stacks two W=12 L=2 sinks under a W=3 L=0.5 cascode, with vcasn unchanged, and the load_floor row holds its current at a column of 0.20 V within 2% of its current at the reset level. The figures below come from the schematic, in the same CI run:

| corner | load current at the reset level | at 0.20 V | change | lowest column within 2% |
| --- | --- | --- | --- | --- |
| ss_cold_mim_low | 2.741 uA | 2.727 uA | 0.51% | 0.143 V |
| ff_hot_low_supply | 2.737 uA | 2.706 uA | 1.14% | 0.175 V |
| ff_cold_mim_high | 2.695 uA | 2.683 uA | 0.47% | 0.141 V |
| ss_hot_mim_low | 2.798 uA | 2.761 uA | 1.32% | 0.179 V |

The lowest column in use, the column reset less the ramp's swing, stays near 0.28 V or above at every crossing, so the load keeps its current over the whole conversion range.
