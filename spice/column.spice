* One column of aarampcolumn

* Ports: supplies, pixel controls (select active low), photodiode node, ramp, auto-zero, comparator output,
* bias lines (vbn and vcasn for the column load alone, vbn_comparator for the comparator).
.subckt column vdd vss rst_b sel_b pd vramp az az_b cmp vbn vcasn vbn_comparator
xpixel vdd vss rst_b sel_b col pd pixel
xload col vbn vcasn vss column_load
xcomparator vdd vss col vramp az az_b cmp vbn_comparator comparator

* Estimate the column-line wire as 1 pF of metal over the pixel array.
Cw_col col vss 1p
.ends column
