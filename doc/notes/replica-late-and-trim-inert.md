# Replica fires late, and the trim does not act

The replica bitline first waited for the column precharge, which stayed on until about 10 ps before RWL rose, so sae
came late and the bitline differential at code 0 was about 780 mV. RBLR is now released by rp through a series PMOS
pair with pch_b, the decoder stages ahead of the last two wordline driver stages were dropped from the replica
wordline, and the detector PMOS was widened. At ss sae also stayed high into the next read, because the detector's
weak pull-down was slow. A NOR of rp and pch_b now clears the detector while RBLR precharges.

That still left 381 to 438 mV at code 0 at every corner, so every corner picked code 1 and the trim was inert. Probing
the tt slice showed why. The detector only trips once RBLR is down to about 0.7 V, because the PMOS threshold is near
1 V and the falling RBLR pulls the detector node below ground through the PMOS overlap capacitance. Four replica cells
on a bitline padded to the load of sixteen took 240 ps to get there, and the sae driver added another 130 ps.

The replica is now a full column of sixteen cells, all read at once, which also gives the replica wordline and RBLR
their sixteen-cell loads without dummy devices. RBLR falls sixteen times faster than a bitline. The sae driver was
resized (30 um PMOS into the sense amplifier tails), and the units were scaled to 8, 16 and 32 um gates with
transmission gates of 2.52, 5.04 and 10.08 um so that one unit is still about 100 to 200 mV of bitline differential.
The RBLR precharge went to 6 um so that RBLR and all seven units recover within the cycle.

Nominal slice sweep after the change (trim/search.py, schematic): code 0 gives 34 to 44 mV, below the 45 mV pass rule
at every corner, code 1 gives 131 to 210 mV, and every corner picks code 2 at 288 to 439 mV. Whole-macro pattern at
ss with the trim forced to 7 reads without error at 3.24 ns.
