.subckt write_decoder wp a0 a1 a2 a3
+ ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl_any vdd vss
* The ws and wwl ports are the far ends of the row lines, where the cells hang.

* PREDECODE
xlow a0 a1 wp low0_near low1_near low2_near low3_near vdd vss predecoder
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

* WS DRIVERS
* WS returns high only once the far end of its own WWL is low.
xselect0 selb0 wwl0 ws_near0 vdd vss ws_driver
xselect1 selb1 wwl1 ws_near1 vdd vss ws_driver
xselect2 selb2 wwl2 ws_near2 vdd vss ws_driver
xselect3 selb3 wwl3 ws_near3 vdd vss ws_driver
xselect4 selb4 wwl4 ws_near4 vdd vss ws_driver
xselect5 selb5 wwl5 ws_near5 vdd vss ws_driver
xselect6 selb6 wwl6 ws_near6 vdd vss ws_driver
xselect7 selb7 wwl7 ws_near7 vdd vss ws_driver
xselect8 selb8 wwl8 ws_near8 vdd vss ws_driver
xselect9 selb9 wwl9 ws_near9 vdd vss ws_driver
xselect10 selb10 wwl10 ws_near10 vdd vss ws_driver
xselect11 selb11 wwl11 ws_near11 vdd vss ws_driver
xselect12 selb12 wwl12 ws_near12 vdd vss ws_driver
xselect13 selb13 wwl13 ws_near13 vdd vss ws_driver
xselect14 selb14 wwl14 ws_near14 vdd vss ws_driver
xselect15 selb15 wwl15 ws_near15 vdd vss ws_driver

* WWL DRIVERS
* WWL is enabled by the far end of its own WS, so it rises only after the tail of every cell in the row is off.
xdrive0 selb0 ws0 wwl_near0 vdd vss wl_driver
xdrive1 selb1 ws1 wwl_near1 vdd vss wl_driver
xdrive2 selb2 ws2 wwl_near2 vdd vss wl_driver
xdrive3 selb3 ws3 wwl_near3 vdd vss wl_driver
xdrive4 selb4 ws4 wwl_near4 vdd vss wl_driver
xdrive5 selb5 ws5 wwl_near5 vdd vss wl_driver
xdrive6 selb6 ws6 wwl_near6 vdd vss wl_driver
xdrive7 selb7 ws7 wwl_near7 vdd vss wl_driver
xdrive8 selb8 ws8 wwl_near8 vdd vss wl_driver
xdrive9 selb9 ws9 wwl_near9 vdd vss wl_driver
xdrive10 selb10 ws10 wwl_near10 vdd vss wl_driver
xdrive11 selb11 ws11 wwl_near11 vdd vss wl_driver
xdrive12 selb12 ws12 wwl_near12 vdd vss wl_driver
xdrive13 selb13 ws13 wwl_near13 vdd vss wl_driver
xdrive14 selb14 ws14 wwl_near14 vdd vss wl_driver
xdrive15 selb15 ws15 wwl_near15 vdd vss wl_driver

* ROW LINES
xws_line0 ws_near0 ws0 vss row_wire
xws_line1 ws_near1 ws1 vss row_wire
xws_line2 ws_near2 ws2 vss row_wire
xws_line3 ws_near3 ws3 vss row_wire
xws_line4 ws_near4 ws4 vss row_wire
xws_line5 ws_near5 ws5 vss row_wire
xws_line6 ws_near6 ws6 vss row_wire
xws_line7 ws_near7 ws7 vss row_wire
xws_line8 ws_near8 ws8 vss row_wire
xws_line9 ws_near9 ws9 vss row_wire
xws_line10 ws_near10 ws10 vss row_wire
xws_line11 ws_near11 ws11 vss row_wire
xws_line12 ws_near12 ws12 vss row_wire
xws_line13 ws_near13 ws13 vss row_wire
xws_line14 ws_near14 ws14 vss row_wire
xws_line15 ws_near15 ws15 vss row_wire
xwwl_line0 wwl_near0 wwl0 vss row_wire
xwwl_line1 wwl_near1 wwl1 vss row_wire
xwwl_line2 wwl_near2 wwl2 vss row_wire
xwwl_line3 wwl_near3 wwl3 vss row_wire
xwwl_line4 wwl_near4 wwl4 vss row_wire
xwwl_line5 wwl_near5 wwl5 vss row_wire
xwwl_line6 wwl_near6 wwl6 vss row_wire
xwwl_line7 wwl_near7 wwl7 vss row_wire
xwwl_line8 wwl_near8 wwl8 vss row_wire
xwwl_line9 wwl_near9 wwl9 vss row_wire
xwwl_line10 wwl_near10 wwl10 vss row_wire
xwwl_line11 wwl_near11 wwl11 vss row_wire
xwwl_line12 wwl_near12 wwl12 vss row_wire
xwwl_line13 wwl_near13 wwl13 vss row_wire
xwwl_line14 wwl_near14 wwl14 vss row_wire
xwwl_line15 wwl_near15 wwl15 vss row_wire

* WRITE ACTIVITY
xany wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl_any vdd vss wwl_or16

.ends write_decoder
