# Precharge racing the read wordline

The column's precharge (pch_b) and the read wordlines were started by two delay chains off the read pulse rp. At tt
the far end of RWL1 reached 0.9 V at 2.381 ns while pch_b reached 1.5 V only at 2.431 ns, so for about 75 ps the
selected cells pulled against the precharge and the equaliser (CI run of the stage-1 schematic, nominal slice).

The order now holds by construction. pch_b returns from the far column to a new leaf cell, read_enable, whose NAND of
the far end of pch_b and the inverted sae drives the inhibit input of the sixteen RWL drivers. No RWL can rise before
the precharge at the far column has let go. The NMOS of that NAND is kept narrow (2 um in series) so that it switches
late on the rising pch_b, which gives the margin at ff.

The first attempt gated the read predecoder's enable with the far end of pch_b. The predecoder, row NAND and driver
then all came after the precharge, and RWL rose 356 ps later (tt, nominal slice, `signoff sim`). Releasing the
precharge from the clock instead opened the read window across the write's WZ fall, and the pattern bench gave a WZ
window gap of -607 ps at tt. The inhibit at the last stage costs about 90 ps of RWL. The precharge release was
sped up by 80 ps, because pch_b is now driven by one inverter from the NOR (M45 3.36 um) instead of three.

The replica wordline had to wait for the same release, or sae would fire before the array's RWL had risen (14 ps
of RWL before sae at tt). Its first stage is now a NAND of rp and the far end of pch_b.

The margin from pch_b at 90 % to RWL at 10 % is printed by the slice bench (pch_rwl_margin_ps) and held to 30 ps by
the project's row pch_rwl_margin. Nominal values before extraction were 59 ps at ff, 99 ps at tt and 171 ps at ss
(`signoff sim` of a probe deck, schematic).
