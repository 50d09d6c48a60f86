* ROW LINES
* RWL, WWL and WS cross the sixteen drawn columns on metal 3, 88 um. The extracted columns hold the lines'
* capacitance but not their resistance, which is about 13 ohm.

.subckt row_wire near far vss
rline near far sky130_fd_pr__res_generic_m3 w=0.33 l=88
.ends row_wire

* PREDECODE LINES
* Each runs down the sixteen rows beside the row NANDs, about 45 um of metal 1.

.subckt predecode_wire near far vss
rline near far sky130_fd_pr__res_generic_m1 w=0.14 l=45
cnear near vss 4f
cfar far vss 4f
.ends predecode_wire
