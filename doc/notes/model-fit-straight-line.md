# Model fit: the replica delay is not a straight line in code

The first fit of the model took t_wl_sae, from far-end RWL to sae, as a straight line in the trim code, because each
unit adds the same capacitance to the replica bitline. The model bench (`signoff sim signoff/swdr16x16.toml model
--corner X`, nominal, extracted column) gave a worst residual of 0.20 step at tt, 0.10 at ss, 0.15 at sf, 0.18 at
fs and 0.27 at ff, over the quarter step that the model_fit row allows. At every corner the residual is largest at
code 0 and the delay bends up with code, so the miss is in the form of the fit, not in the runs.

The fit is now a quadratic in code, like the fit of dv. The worst residual fell to 0.09 step or less for t_wl_sae and
0.12 step or less for dv at the five corners. The planted swap of trim bits 0 and 1 at the replica load still leaves
a residual of 0.69 step at tt, and of 1.19 to 1.27 steps when the quadratic is fitted to the swapped nominal delays of
the other corners, so the row still catches it.
