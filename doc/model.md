# Model of aarampcolumn

The model in `model/` describes one column's conversion with a few equations whose parameters come from its own block runs at the corner. It finds the knee pin k by a code-density test, gives the DNL of both segments after that correction, and gives the column's input-referred noise after digital CDS. Its command bench also runs the whole circuit through one row and judges the model's knee error against the transistors' knee error.

## Equations

Times are in clocks of 10 ns, counted from the clock edge that starts the conversion, and levels are in LSB of the fine slope.

| quantity | equation | where |
| --- | --- | --- |
| ramp on the capacitor | falls 1 LSB a clock from the start, then `ratio` LSB a clock from clock 512, its coarse line `knee_step` above the fine line at clock 512 | `ramp_fall` |
| buffered ramp | the ramp through a first-order lag `tau` | `lag` |
| comparator | a first-order lag `tc` on the buffered ramp, tripping when it has fallen `lead + step + vt`; on a steady slope s this gives `td(s) = tc + vt/s`, so `vt = (td1 - td2)/(1 - 1/ratio)` and `tc = td1 - vt` | `comparator_lag`, `comparator_view`, `trip_time` |
| synchroniser | a trip just after edge m is counted as m + 2 | `synchronised_count` |
| count law | n below K + k, 2n - K - k from it, with K = 512; less the offset count plus a pedestal of 16, clamped to 0..1023 | `law_values`, `output_codes` (equal to `model/code_law.py`) |
| knee error | `E = tau + 2 td2 - td1 + 2 + knee_step` | `knee_error` |
| noise after CDS | the .noise density weighted by `|2 sin(pi f dt)|^2`, with the density carried onto a grid that resolves the weight's ripple, and referred to the column by the flat-band gain | `cds_noise` |
| kTC and shot noise | `sqrt(kT/C)` and `sqrt(q V / C)` | `ktc_noise`, `shot_noise` |

The two lags change the comparator's delay gradually through the knee, so the codes stay monotonic. The comparator's lag tc is the stage's own time constant: on a steep slope the trip comes sooner by the threshold's share, `vt/s`, and not by the lag.

The code-density search (`model/density.py`) sweeps a column step from dark to near full scale in steps of 0.01 LSB through the model, takes the histogram of the output codes, and divides each code's width by its step: one fine step for a code counted by one, and two fine steps for a code counted by two, the fine step being the mean width of fine codes away from the knee. It tries every k from -16 to 15, takes the worst |DNL| of the codes within 16 law values of the switch for each, and keeps the k nearest the knee error E among those whose worst |DNL| stays within half a step, the most that rounding a sharp knee's error to a whole pin leaves (the k of least DNL if none does). A k below E starts the count by two early and leaves the coarse codes E - k high; a k above it counts the transition's codes by one and widens them. The search so keeps the coarse codes nearest the law that its DNL bound allows: at tt the least DNL (0.28 at k = 5) left the coarse codes 1.9 LSB high and the knee-band codes of one convert mismatch sample 3.1 LSB high, over the convert rows' 3 LSB, where k = 6 gives 0.44 of a step. It refuses a histogram that is empty, holds fewer than 48 whole codes on a side, holds codes off the count law's lattice, or whose coarse codes are not within 25% of two fine steps wide (a slope off by a factor of two, or the segments in the wrong order).

## Command bench

The bench `model` in `signoff/aarampcolumn.toml` runs `python3 model/bench.py` once a corner. It writes three decks into its run folder, each behind the corner's header and cells, and runs ngspice on each in turn:

| deck | what it simulates | what the bench takes from it |
| --- | --- | --- |
| `model/comparator_ramp.sp` | bias cell, ramp generator with its buffer, two complete comparators and 62 lumped input stages, through one conversion; one comparator trips near clock 250 of the fine segment, the other near clock 640 of the coarse segment | both slopes and their ratio, tau from the buffer's lag on the two slopes, the knee step as the gap at clock 512 between line fits to the capacitor's two segments, td1 and td2 from the buffered ramp's crossing of each comparator's trip level to its kit buffer's output edge |
| `model/row.sp` | bias cell, ramp generator, eight complete columns (pixel with bench photodiode, load, comparator) and 56 lumped input stages, through one row with column steps on both sides of the knee | the transistor knee error |
| `benches/noise.sp` (the noise bench's deck text) | the column's .noise with auto-zero open, the first stage and the second stage each held at its trip | the comparator's and the follower's noise |

The transistor knee error comes from the row's trips alone. The bench applies the count law in Python to the trip times: each trip's count is its time after the first edge in clocks plus the synchroniser's two clocks, kept continuous. With k = 0 the fine-side steps (counts at least 8 below 512) and the coarse-side steps (at least 24 past 512) are compared with the ideal two-slope law on the ramp probed in the same run, and the knee error is the mean offset of the coarse steps less the mean offset of the fine steps, in LSB. The model's knee error and the transistors' share no run and no formula. Every run, measure and input file is checked, and the bench exits non-zero when one fails.

It prints these figures, under `model.`:

| figure | meaning |
| --- | --- |
| `knee_agreement_lsb` | size of the model's knee error less the transistors' (row knee_agreement, at most 1 LSB) |
| `dnl_fine`, `dnl_coarse` | largest \|DNL\| of the fine and coarse codes, those about the knee included, with k found at the corner (rows dnl_fine and dnl_coarse, at most 0.7 of the step) |
| `knee_pin`, `knee_pin_held`, `knee_pin_difference` | k found at the corner, the pin that `benches/convert.sp` holds, and the held pin less k (project row knee_pin, 0 at tt) |
| `knee_error_model_lsb`, `knee_error_circuit_lsb` | the two knee errors |
| `tau_clocks`, `td1_clocks`, `td2_clocks`, `knee_step_lsb`, `slope_ratio` | the model's parameters |
| `noise_uv` | input-referred noise from pixel follower to comparator after digital CDS over 9.6 us, the longest span between the two trips, without pixel reset and shot noise (project row model_noise, at most 400 uV at ss_hot) |
| `noise_comparator_uv`, `noise_follower_uv` | its two shares |
| `noise_ramp_ktc_uv`, `noise_pixel_reset_uv` | the ramp capacitor's kTC, sampled at both ramp resets, and the pixel's reset kTC through a gain of 0.87; neither is in `noise_uv` |

The auto-zero kTC on the summing node is common to both conversions of a row, so digital CDS removes it; the bench reports it in its log only. It writes `knee_codes_model.csv`, `knee_codes_circuit.csv`, `dnl.csv` and `noise_breakdown.csv` into its run folder for the datasheet's plots.

## Results

Every figure below comes from `signoff sim` of the model bench at the five corners on commit 3386f89 (run F of the README), on the schematic netlists with ramp_core extracted. The knee pin held in `benches/convert.sp` was 6 in each run; the model's parameters, knee errors and noise are the same as on commit bd34af8, where the search still took the pin of least DNL (k = 5, 6, 6, 4 and 5).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| knee_agreement_lsb | at most 1 LSB | 0.042 | 0.017 | 0.028 | 0.026 | 0.008 |
| dnl_fine | at most 0.7 step | 0.44 | 0.46 | 0.45 | 0.35 | 0.45 |
| dnl_coarse | at most 0.7 step | 0.21 | 0.215 | 0.22 | 0.235 | 0.195 |
| knee_pin (k found) | | 6 | 7 | 7 | 5 | 6 |
| knee_pin_difference | 0 at tt (project row knee_pin) | 0 | -1 | -1 | 1 | 0 |
| noise_uv | at most 400 uV rms at ss_hot (project row model_noise) | 203.8 | 199.1 | 151.5 | 205.1 | 270.6 |
| knee_error_model_lsb | | 6.896 | 8.100 | 8.324 | 6.097 | 6.694 |
| knee_error_circuit_lsb | | 6.854 | 8.082 | 8.295 | 6.071 | 6.702 |
| tau_clocks | | 0.824 | 1.020 | 0.860 | 0.674 | 0.795 |
| td1_clocks | | 6.993 | 8.318 | 8.960 | 6.383 | 6.547 |
| td2_clocks | | 5.196 | 6.309 | 6.813 | 4.585 | 4.698 |
| knee_step_lsb | | 0.674 | 0.779 | 0.798 | 0.638 | 1.051 |
| slope_ratio | | 1.9965 | 1.9990 | 1.9993 | 1.9921 | 1.9904 |
| noise_comparator_uv | | 168.2 | 163.9 | 116.0 | 171.3 | 236.9 |
| noise_follower_uv | | 115.1 | 113.0 | 97.5 | 112.8 | 130.7 |
| noise_ramp_ktc_uv | | 28.8 | 31.4 | 26.4 | 26.4 | 31.4 |
| noise_pixel_reset_uv | | 473.3 | 517.0 | 434.7 | 434.7 | 517.0 |

The DNL rows use the k found at each corner, which is the pin that you set for a part held at that corner. A part run with the pin held at 6 sees the DNL of k = 6 about the knee: 0.33 of the step at ss_hot and ss_cold, 0.53 at ff_cold and 0.45 at ff_hot, all within the 0.7 rows. The comparator's delay spread between columns (the comparator bench's knee_lsb, 3 sigma within 0.36 LSB) adds to these figures for a single column; the datasheet gives that sum at each corner.

The bench takes about 3.4 minutes a corner on one core: 1.0 minute for the block run, 2.1 for the row, 0.4 for the noise runs and a few seconds for the search (tt alone on commit 8cc7c30, which printed the same figures at tt). Three corners at a time on the shared machine took about 4.7 minutes each.

## Commands

Run the bench at one corner with `make sim-model CORNER=tt`, and the model's tests alone with `make model-test` (`.ci/run` runs them with the other tests). The tests print what each one checks.
