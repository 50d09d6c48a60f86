# WZ coupled into rblb alone

In the drawn column of stage 2, C(wz, rblb) was 1.62 fF and C(wz, rbl) 0.055 fF. N4's WZ diffusion, its contacts
and the metal 1 strap from the WZ track all lie under the rblb track. A WZ edge while the bitlines float therefore
moved rblb alone, by about 125 mV at ff on the extracted column, which is the whole trimmed differential. Correct
reads rested on the WZ edges staying outside the read window.

Moving N4 or the tracks would have meant redrawing the cell. Each cell now carries a WZ island beside the rbl track
instead: a via from the WZ track near the top of the cell, a metal 1 path that passes above the vdd strap and under
the vss track, and a via up to a metal 2 pad 0.36 um from rbl. The plate on rbl that balanced the bitline wiring was
narrowed so that rbl and rblb still carry the same total.

| Extraction of the column (`signoff extract`) | Before | After |
|---|---|---|
| C(wz, rbl) | 0.055 fF | 1.611 fF |
| C(wz, rblb) | 1.621 fF | 1.621 fF |
| rbl, rblb total | 16.01, 16.01 fF | 15.99, 16.01 fF |
| WZ total | 24.6 fF | 36.7 fF |

A first route that reached the island by a metal 2 jog under the vdd via stack was 2.5 fF lighter on WZ, but its jog
came 0.12 um from the via 2 landing, under the 0.14 um spacing rule, and no via position fitted between the rwl
jog, the vss track and the vdd stack. The route kept costs 12 fF on WZ. The 1-to-0 write is unchanged in kind (WZ
rests high), and the 0-to-1 write charges the extra load from vddwz, so the WZ energy ratio falls.

In the array, the left neighbour's WZ still reaches rbl (0.080 fF) through N4's diffusion at the cell edge, below
the metal 2 boundary track, and nothing matches it on rblb. A metal 1 shield on the boundary cut it only to 0.06 fF
and broke the metal 1 spacing to the cells' contacts, so it was dropped.
