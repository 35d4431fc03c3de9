# Ramp core layout

ramp_core is the drawn part of the ramp generator: sixteen steered unit sinks, the trim segments and the fixed 0.32 copy, all on one gate line vbn_ramp, and the 10 pF integration capacitor as sixteen cap_mim_m3_1 plates of 17.21 by 17.21 um. `layout/ramp_core.tcl` draws it in Magic with the kit's own device generators, and `make layout` writes `build/layout/ramp_core.gds`. The schematic `xschem/ramp_core.sch` is the LVS reference, and every bench that instantiates ramp_core simulates the netlist that signoff extracts from this layout.

![ramp_core layout](ramp_core_layout.png)

The picture is made by `make picture` from the layout that `make layout` writes.

## Floorplan

The transistors form two mirrored columns of twelve rows on either side of a vertical centre tap. Each row holds one sink: four nfet_01v8 L=12.5 in series (W=6 for a unit, narrower for a segment), then its cascode and its steering pair at the outer end. The innermost source of every stack faces the centre tap. A dummy stack with all its terminals on one vss plate fills the top and bottom row of each column. The LVS of signoff drops shorted dummies, so the schematic does not list them.

The substrate is tapped by a ring round the array, the centre tap and two tap columns in the gaps of each series stack, which keep every diffusion within the 15 um that Magic's LU.2 rule allows.

Metal1 bars run along both gate edges of every stack and are strapped together over the middle of each series device, so the sixteen units and the segments share one vbn_ramp grid. Each column brings its cascode gates, ramp switches and dump switches to metal2 buses at its outer edge, and metal3 trunks join the two columns: ramp above the array, and vbn_ramp, vcas_ramp and dump below it. A vss metal2 line runs between the ramp and dump buses of each column, because dump follows the supply through the dump switch.

The capacitor sits above the array as one 4 by 4 block on the array's axis. Its bottom plates share one metal3 sheet on vss. Metal4 straps join the top plates and drop onto the ramp trunk at the axis, so both columns, and with them both groups, discharge the same sixteen plates through the same path. Each top plate is contacted through a centre strip of a quarter of its width (the generator's ccov = 25), because Magic counts metal4 over a plate as coupling to the bottom plate although the top plate screens it.

## Matching pattern

Rows run from the top of the array. Dummy stacks sit above row 0 and below row 9 in both columns.

| row | left column | right column |
| --- | --- | --- |
| 0 | fine 0 | coarse 4 |
| 1 | coarse 0 | fine 4 |
| 2 | coarse 1 | fine 5 |
| 3 | fine 1 | coarse 5 |
| 4 | fixed copy, 0.32 | trim segment 2, 0.32 |
| 5 | trim segment 1, 0.16 | trim segment 0, 0.08 |
| 6 | fine 2 | coarse 6 |
| 7 | coarse 2 | fine 6 |
| 8 | coarse 3 | fine 7 |
| 9 | fine 3 | coarse 7 |

Each column holds four fine and four coarse units, and the rows of each group add up to the same total (36) and the same sum of squares, so both groups have their centroid on the axis at the middle of the array and a linear or quadratic gradient moves both alike. The fixed copy, which runs with the fine group, and trim segment 2, which joins the coarse group at the middle code, face each other across the axis in the same row.

## Ports

| port | layer | place |
| --- | --- | --- |
| ramp | metal3 | trunk between the array and the capacitor, at the axis |
| vbn_ramp | metal3 | upper trunk below the array, at the axis |
| vcas_ramp | metal3 | middle trunk below the array, at the axis |
| dump | metal3 | lowest trunk, at the axis |
| vss | metal1 | bottom row of the tap ring, at the axis |
| fine_en0..7, fine_en_b0..7, coarse_en0..7, coarse_en_b0..7, fixed_en, fixed_en_b, trim_en0..2, trim_en_b0..2 | metal1 | outer edge of each unit's row, the enable above the complement |

## Results

Every figure below is on the extracted core and comes from CI's clean-clone run on commit ba8821a, unless the row names another run. Run B is `signoff run signoff/ramp_core.toml`, the core alone; run A is `signoff run signoff/aarampcolumn.toml`, in whose benches the other blocks are schematics.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | run |
| --- | --- | --- | --- | --- | --- | --- |
| core_inl, coarse segment (the worse) | 0.286 LSB | 0.063 | 0.008 | 0.262 | 0.107 | B, core bench |
| core bench, fine segment | 0.003 LSB | 0.003 | 0.001 | 0.014 | 0.087 | B, core bench |
| slope_ratio | 1.9966 | 1.9990 | 1.9993 | 1.9922 | 1.9904 | A, ramp bench |
| slope_ratio_mismatch, 12 samples | 1.9933 to 2.0000 | 1.9962 to 2.0016 | 1.9958 to 2.0032 | 1.9889 to 1.9970 | 1.9882 to 1.9942 | A, ramp bench |
| ramp_inl_fine | 0.0038 LSB | 0.0026 | 0.0023 | 0.0087 | 0.0363 | A, ramp bench |
| ramp_inl_coarse | 0.169 LSB | 0.035 | 0.008 | 0.201 | 0.086 | A, ramp bench |
| fine slope | 49.5 mV/us | 42.4 | 41.6 | 58.6 | 58.6 | A, ramp bench |
| ramp_psrr, fine and coarse hold | 55.2, 55.5 dB | 56.0, 56.3 | 56.1, 56.4 | 54.4, 54.7 | 54.3, 54.5 | A, psrr bench |

| figure | value | run |
| --- | --- | --- |
| size | 136.52 by 181.10 um (24,724 um2) | `make layout` |
| DRC | no error in the kit's KLayout deck or in Magic's full rules | B |
| LVS | match: 140 nfet_01v8 and 16 MIM plates, with the 16 shorted dummies dropped | B |
| ramp wiring to vss | 0.21 pF (sum of the ramp net's capacitors to vss), against 60 fF estimated on the schematic | B's extracted netlist |

The core bench judges each segment against the line through its own end points. The coarse segment of the core alone bows by up to 0.29 LSB at tt, because the unit current falls slightly as the ramp comes down. The ramp bench's best-fit figure of the same segment is 0.17 LSB.

## Planted fault

`tests/faults/top_plates_off_ramp.patch` stops the metal4 straps one row short, which leaves the top plates of the capacitor's top row off the ramp bus. The fault entry of `signoff/ramp_core.toml` rebuilds the layout with `make layout`, and LVS catches it, because those four top plates are left on nets of their own.
