# Replica not restored between reads at ss

The slice's two reads, 5 ns apart, gave different replica delays at the higher codes. RBLR was precharged through two
6 um PMOS in series, gated by rp and by the far end of pch_b, and the trim units were restored only through their
transmission gates from RBLR. The window from the fall of pch_b at the far end to the next read pulse is 1.66 ns at
ss and code 7, and that precharge needed more than that for RBLR and seven units (8/1 um gates, about 0.47 pF by oxide
capacitance). The second read started with RBLR and the units well below vdd, so sae came early and the differential
fell with code.

Probed with a scratch copy of the slice over the eight codes (schematic, nominal, commit 8502368, with the replica wire
estimates of replica_wires):

| Corner | Code | pch_b far to sae, read 1 / read 2 (ps) | RBLR at the second read (V) | Differential, read 2 (mV) |
|---|---|---|---|---|
| ss, 1.62 V, 0 C | 4 | 1031 / 860 | 1.38 | 765 |
| ss, 1.62 V, 0 C | 7 | 1353 / 785 | 1.02 | 605 |
| ss, 1.62 V, 85 C | 7 | 1321 / 749 | 1.17 | 448 |

At ss and 85 C the second read's differential rose only up to code 4 (640, 602, 531 and 448 mV at codes 4 to 7).
The same probe on b1ee85a, with the wire estimates still in the leaf, gave 1287 and 750 ps at code 7 and 0 C.

Fix (commits fea15d7 and 9b65d41): the detector reset's NOR of rp and pch_b now also drives an inverter into a single
6 um precharge on RBLR, and each unit has its own precharge (3, 6 and 12 um) beside its switch, so no unit is restored
through its transmission gate. The NOR was widened (2.52 um PMOS, 0.84 and 1.68 um NMOS) so that the precharge lets go
70 ps ahead of the replica wordline at ff. rp and pch_b see less gate than before (4.2 and 3.4 um against 7.7 um each),
and RBLR carries no more junction than before, so the replica delay at code 0 is unchanged (597.5 ps from pch_b to
sae at ss against 599.1 ps).

After the fix (commit 9b65d41, same probe, every corner and ss at 85 C), the two reads' delays agree within 1 ps at
every code, RBLR and the units are within 0.5 mV of vdd when the second read starts, and at ss and code 7 they are
within 20 mV of vdd 0.93 ns after pch_b falls, in a window of 1.65 ns. The second read's differential rises with
code at every corner (at ss and 85 C, 910, 1074, 1219 and 1331 mV at codes 4 to 7). The replica bench
(benches/replica.sp) gives order_errors = 0 at the five corners and at ss and 85 C, and 3 at ss on commit 8502368.

The whole-macro pattern at ss (1.62 V, 0 C, nominal, schematic periphery with the extracted column) read 0 errors in
176 bits with read access 3.196 ns on b1ee85a, 3.265 ns on 8502368 and 3.258 ns on 9b65d41, so the fix itself takes
7 ps off, and the rise comes from the wire estimates (see "Replica wire estimates from the extraction").
