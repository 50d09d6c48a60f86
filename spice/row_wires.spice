* ROW LINES
* RWL, WWL and WS each cross the sixteen columns, about 64 um of metal 1. The cells hang on the far end.

.subckt row_wire near far vss
rline near far sky130_fd_pr__res_generic_m1 w=0.14 l=64
cnear near vss 5f
cfar far vss 5f
.ends row_wire

* PREDECODE LINES
* Each runs down the sixteen rows beside the row NANDs, about 45 um of metal 1.

.subckt predecode_wire near far vss
rline near far sky130_fd_pr__res_generic_m1 w=0.14 l=45
cnear near vss 4f
cfar far vss 4f
.ends predecode_wire
