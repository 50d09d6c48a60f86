# WZ coupling bench: sense timing from kit buffers

The first WZ coupling bench drove RWL, pch_b and sae of the three-column piece from kit buffers, with sae a fixed
0.35 ns after RWL. At ff the bitlines were then 490 to 640 mV apart at sae, far beyond any trimmed read, and the
line being pulled down sat low enough for the cell to hold it. A WZ edge then moved the floating line and not the
held one, and the row read 27.5 mV at ff, 20.8 mV at tt and 12.2 mV at ss (nominal, commit 5a66532), mostly from
the left neighbour's WZ.

The bench now includes the slice fixture, so RWL, the replica, sae and the precharge are the product's own at the
committed code, and WZ is switched by a gate of pch_far and sae: it falls as the bitlines start to float and rises
with sae. The differential at sae is then 200 to 370 mV, as in the slice, and the largest change was 6.3 to 8.0 mV over
the five corners (nominal, commit 5162088, before the replica's detector change), from the left neighbour's WZ
(0.080 fF into rbl, nothing on rblb). In the CI run of commit a7e7b44 it is at most 7.03 mV, at sf.
