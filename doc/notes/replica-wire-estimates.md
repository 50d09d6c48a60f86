# Replica wire estimates from the extraction

The replica timer held its own wire loads: 10 fF on the replica wordline, 8 fF on RBLR and nothing on `rwl_off`.
The drawn column's extraction gives 2.46 fF of RWL wiring a column (rows 1 to 14, 2.04 to 2.10 fF at rows 0 and 15)
and 16.0 fF on each bitline, so a read row carries about 39 fF across sixteen columns. The estimates now sit in
`spice/replica_wires.spice`, beside the block, and the leaf holds devices only.

| Wire | Estimate | From |
|---|---|---|
| replica wordline | 41.8 fF, 88 um of metal 3 | 16 columns of 2.46 fF and one pitch more from the row driver to the first column |
| RBLR | 16.0 fF, 44 um of metal 2 | rbl and rblb of the extraction, over the array and the precharge |
| rwl_off | 13.5 fF, 45 um of metal 1 | pch_b's 1.66 fF over the 5.52 um column, along the sixteen RWL drivers |

With these loads the replica fires later. On the slice at ss (schematic, nominal), the delay from the far end of
pch_b to sae at code 0 went from 524 to 599 ps (commit b1ee85a against 8502368), and the differential at code 1 from
216 to 295 mV. The whole-macro pattern at ss gave read access 3.196 ns before and 3.265 ns after, with 0 errors.
Code 0 now gives 140 to 170 mV on the nominal slice at every corner (commit 9b65d41), well above the 45 mV pass rule,
so the trim search and the model fits must be redone on these loads.

The estimates were then sized from the drawn array's extraction, where a bitline carries 19.2 fF with its boundary
tracks and an inner read row 39.8 fF: RBLR 19.2 fF and the replica wordline 42.3 fF. Together with the precharge
release that waits for the WZ replica, the whole-macro pattern at ss gave read access 3.493 ns against the 3.5 ns
limit (commit 94551ab, before the detector change, nominal, extracted array). The detector's pull-up MX1 went from 4
to 8 um, so detect rises earlier in RBLR's fall: the replica bench's delay from the replica wordline to sae at ss
code 1 fell from 508 to 460 ps, the pattern at ss gave 3.452 ns, and the nominal slice at code 1 still gives 206 mV
at ss and 144 mV at ff (code 0 92 mV at ff).
