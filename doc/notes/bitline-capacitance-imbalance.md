# Read bitlines unequal in the first drawn cell

In the first extraction of the drawn column, rbl carried 11.75 fF of wiring and rblb 16.08 fF. MN6's drain reaches
the rblb track through a jog past N4, while MN5 sits under the rbl track, so each cell added about 0.3 fF more to
rblb. The sense amplifier is matched, so the difference would have read as an offset that depends on the data.

rbl now takes the same drain jog as rblb and a small metal 2 plate beside its track, sized from the extraction.
Both lines carry 16.0 fF (`signoff extract` of the column). Routing MN6's connection more cheaply did not help,
since any 1.2 um run picks up about the same capacitance within Magic's coupling halo. WZ still couples 1.62 fF into
rblb against 0.055 fF into rbl, because N4 and its wiring lie under the rblb track. WZ edges are kept outside the
read window (row wz_window), and the slice's aggressor writes include the coupling.
