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

Every figure below is on the extracted core. In the benches of the models configuration the other blocks are still schematics. The convert bench has not been run on the extracted core yet, and the ramp bench's mismatch samples only at tt, before the vss line between the ramp and dump buses was added (12 samples, slope ratio 1.9929 to 1.9975).

| figure | value | run |
| --- | --- | --- |
| size | 136.52 by 181.10 um (24,724 um2) | `make layout` |
| DRC | no error in the kit's KLayout deck or in Magic's full rules | `signoff run signoff/ramp_core.toml` |
| LVS | match: 140 nfet_01v8 and 16 MIM plates, with the 16 shorted dummies dropped | `signoff run signoff/ramp_core.toml` |
| ramp wiring to vss | 0.21 pF, against 60 fF estimated on the schematic | `signoff extract signoff/ramp_core.toml` |
| core_inl at tt | 0.286 LSB (coarse segment; fine 0.003) | `signoff run signoff/ramp_core.toml` |
| core_inl at ss_hot | 0.063 LSB | same run |
| core_inl at ss_cold | 0.008 LSB | same run |
| core_inl at ff_cold | 0.262 LSB | same run |
| core_inl at ff_hot | 0.107 LSB | same run |
| slope_ratio at tt | 1.9966 | `signoff sim signoff/aarampcolumn.toml ramp --corner tt --samples 0` |
| ramp_inl_fine at tt | 0.0038 LSB | same run |
| ramp_inl_coarse at tt | 0.169 LSB | same run |
| fine slope at tt | 49.5 mV/us | same run |
| ramp_psrr at ss_hot | 56.0 dB (fine hold), 56.3 dB (coarse hold) | `signoff sim signoff/aarampcolumn.toml psrr --corner ss_hot --samples 0` |
| ramp_psrr at ff_cold and ff_hot | 54.4 and 54.3 dB (worse hold) | `signoff sim signoff/aarampcolumn.toml psrr --corner ff_cold` (and ff_hot) |
| slope_ratio, ramp_inl_coarse at ff_cold | 1.9922, 0.201 LSB | `signoff sim signoff/aarampcolumn.toml ramp --corner ff_cold --samples 0` |
| wakeup at tt | 0.786 us | `signoff sim signoff/aarampcolumn.toml wakeup --corner tt --samples 0` |
| standby at ff_cold and 85 C | 0.820 uA | `signoff sim signoff/aarampcolumn.toml standby --corner ff_cold --samples 0` |

The core bench judges each segment against the line through its own end points. The coarse segment of the core alone bows by up to 0.29 LSB at tt (0.22 LSB on the schematic), because the unit current falls slightly as the ramp comes down. The ramp bench's best-fit figure of the same segment is 0.17 LSB.

## Planted fault

`tests/faults/top_plates_off_ramp.patch` stops the metal4 straps one row short, which leaves the top plates of the capacitor's top row off the ramp bus. The fault entry of `signoff/ramp_core.toml` rebuilds the layout with `make layout`, and LVS catches it, because those four top plates are left on nets of their own.
