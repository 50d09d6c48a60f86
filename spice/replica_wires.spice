* REPLICA TIMER WIRES
* Sized from the drawn array's extraction (signoff extract of swdr_core, commit fc49375), which holds the same lines
* across the sixteen columns. Each capacitance is the net's whole extracted capacitance, taken to ground and split between
* the ends.

.subckt replica_wires wl_near wl_far rblr_near rblr_far off_near off_far vss
* replica wordline, as a read row: 39.8 fF across the sixteen columns (rows 1 to 14 of the extraction) and one more
* pitch of metal 3 from the row driver's output to the first column, 88 um long as row_wire
xwordline wl_near wl_far vss wire_m3 w=0.33 l=88 c=42.3f
* RBLR on a bitline's track: 19.2 fF, as rbl and rblb of an inner column of the array, with its boundary tracks,
* over the array and the precharge (44 um)
xbitline rblr_near rblr_far vss wire_m2 w=0.2 l=44 c=19.2f
* rwl_off from read_enable down the sixteen RWL drivers' inhibit inputs, 45 um of metal 1 at 0.30 fF/um, the
* figure of pch_b across the drawn periphery (1.66 fF over 5.52 um)
xinhibit off_near off_far vss wire_m1 w=0.14 l=45 c=13.5f
.ends replica_wires

* PI SECTIONS
.subckt wire_m1 near far vss w=0.14 l=1 c=1f
rline near far sky130_fd_pr__res_generic_m1 w={w} l={l}
cnear near vss {c / 2}
cfar far vss {c / 2}
.ends wire_m1

.subckt wire_m2 near far vss w=0.14 l=1 c=1f
rline near far sky130_fd_pr__res_generic_m2 w={w} l={l}
cnear near vss {c / 2}
cfar far vss {c / 2}
.ends wire_m2

.subckt wire_m3 near far vss w=0.3 l=1 c=1f
rline near far sky130_fd_pr__res_generic_m3 w={w} l={l}
cnear near vss {c / 2}
cfar far vss {c / 2}
.ends wire_m3
