# Replica fires late, and the trim does not act

The replica bitline first waited for the column precharge, which stayed on until about 10 ps before RWL rose, so sae
came late and the bitline differential at code 0 was about 780 mV. RBLR is now released by rp through a series PMOS
pair with pch_b, the decoder stages ahead of the last two wordline driver stages were dropped from the replica
wordline, and the detector PMOS was widened. At ss sae also stayed high into the next read, because the detector's
weak pull-down was slow; a NOR of rp and pch_b now clears the detector while RBLR precharges.

Still open: the bitline falls at about 2.9 mV/ps at tt and RBLR to sae takes 320 to 380 ps, so code 0 already gives
381 to 438 mV at every corner (trim/search.py, nominal slice runs). No corner fails at code 0, every corner picks
code 1, and the trim is inert (the failure mode of review findings R3 and R14). The cure lies in the ratio of the
bitline slew to the replica path: longer read access devices, more replica cells, or a faster detector, each
re-checked against read access at ss. It stays on the open list until it is done.
