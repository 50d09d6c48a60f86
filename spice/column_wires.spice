* Column wire estimates: read bitlines and WZ, about 45 um of metal 1 each, the cells at the far end

.subckt column_wires rbl rbl_cells rblb rblb_cells wz wz_cells wz_nb vss

* READ BITLINES
rrbl rbl rbl_cells sky130_fd_pr__res_generic_m1 w=0.14 l=45
crbl_near rbl vss 4f
crbl_far rbl_cells vss 4f
rrblb rblb rblb_cells sky130_fd_pr__res_generic_m1 w=0.14 l=45
crblb_near rblb vss 4f
crblb_far rblb_cells vss 4f

* WZ
rwz wz wz_cells sky130_fd_pr__res_generic_m1 w=0.14 l=45
cwz_near wz vss 4f
cwz_far wz_cells vss 4f

* COUPLING
* A supply track lies between WZ and each read bitline, so only the fringe field past it couples.
* We take about 0.3 fF from WZ to rbl and the same from the neighbouring column's WZ to rblb.
ccouple_near wz rbl 0.15f
ccouple_far wz_cells rbl_cells 0.15f
cneighbour_near wz_nb rblb 0.15f
cneighbour_far wz_nb rblb_cells 0.15f

.ends column_wires
