.subckt read_decoder rp off a0 a1 a2 a3
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss
* The rwl ports are the far ends of the row lines, where the cells hang.

* PREDECODE
xlow a0 a1 rp low0_near low1_near low2_near low3_near vdd vss predecoder
xhigh a2 a3 vdd high0_near high1_near high2_near high3_near vdd vss predecoder
xlow0 low0_near low0 vss predecode_wire
xlow1 low1_near low1 vss predecode_wire
xlow2 low2_near low2 vss predecode_wire
xlow3 low3_near low3 vss predecode_wire
xhigh0 high0_near high0 vss predecode_wire
xhigh1 high1_near high1 vss predecode_wire
xhigh2 high2_near high2 vss predecode_wire
xhigh3 high3_near high3 vss predecode_wire

* ROW SELECT
xnand0 low0 high0 selb0 vdd vss dec_nand
xnand1 low1 high0 selb1 vdd vss dec_nand
xnand2 low2 high0 selb2 vdd vss dec_nand
xnand3 low3 high0 selb3 vdd vss dec_nand
xnand4 low0 high1 selb4 vdd vss dec_nand
xnand5 low1 high1 selb5 vdd vss dec_nand
xnand6 low2 high1 selb6 vdd vss dec_nand
xnand7 low3 high1 selb7 vdd vss dec_nand
xnand8 low0 high2 selb8 vdd vss dec_nand
xnand9 low1 high2 selb9 vdd vss dec_nand
xnand10 low2 high2 selb10 vdd vss dec_nand
xnand11 low3 high2 selb11 vdd vss dec_nand
xnand12 low0 high3 selb12 vdd vss dec_nand
xnand13 low1 high3 selb13 vdd vss dec_nand
xnand14 low2 high3 selb14 vdd vss dec_nand
xnand15 low3 high3 selb15 vdd vss dec_nand

* RWL DRIVERS
xdrive0 selb0 off rwl_near0 vdd vss wl_driver
xdrive1 selb1 off rwl_near1 vdd vss wl_driver
xdrive2 selb2 off rwl_near2 vdd vss wl_driver
xdrive3 selb3 off rwl_near3 vdd vss wl_driver
xdrive4 selb4 off rwl_near4 vdd vss wl_driver
xdrive5 selb5 off rwl_near5 vdd vss wl_driver
xdrive6 selb6 off rwl_near6 vdd vss wl_driver
xdrive7 selb7 off rwl_near7 vdd vss wl_driver
xdrive8 selb8 off rwl_near8 vdd vss wl_driver
xdrive9 selb9 off rwl_near9 vdd vss wl_driver
xdrive10 selb10 off rwl_near10 vdd vss wl_driver
xdrive11 selb11 off rwl_near11 vdd vss wl_driver
xdrive12 selb12 off rwl_near12 vdd vss wl_driver
xdrive13 selb13 off rwl_near13 vdd vss wl_driver
xdrive14 selb14 off rwl_near14 vdd vss wl_driver
xdrive15 selb15 off rwl_near15 vdd vss wl_driver

* RWL LINES
xline0 rwl_near0 rwl0 vss row_wire
xline1 rwl_near1 rwl1 vss row_wire
xline2 rwl_near2 rwl2 vss row_wire
xline3 rwl_near3 rwl3 vss row_wire
xline4 rwl_near4 rwl4 vss row_wire
xline5 rwl_near5 rwl5 vss row_wire
xline6 rwl_near6 rwl6 vss row_wire
xline7 rwl_near7 rwl7 vss row_wire
xline8 rwl_near8 rwl8 vss row_wire
xline9 rwl_near9 rwl9 vss row_wire
xline10 rwl_near10 rwl10 vss row_wire
xline11 rwl_near11 rwl11 vss row_wire
xline12 rwl_near12 rwl12 vss row_wire
xline13 rwl_near13 rwl13 vss row_wire
xline14 rwl_near14 rwl14 vss row_wire
xline15 rwl_near15 rwl15 vss row_wire

.ends read_decoder
