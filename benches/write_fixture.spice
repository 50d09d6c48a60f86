* Write port fixture: one column, the write decoder and the write registers, with the loads of a full array

.include ../spice/column.spice
.include ../spice/row_wires.spice
.include ../spice/write_decoder.spice
.include ../spice/control_wires.spice

* SUPPLIES
* The pin drivers sit on a supply of their own.
vdd vdd 0 {vdd}
vddwz vddwz 0 {vdd}
vstim vstim 0 {vdd}
vss vss 0 0

* CLOCK AND WRITE REGISTERS
xclk clk ck vdd vss clk_buf
xwe we ck we_q vdd vss dff
xwa0 waddr0 ck wa0 vdd vss dff
xwa1 waddr1 ck wa1 vdd vss dff
xwa2 waddr2 ck wa2 vdd vss dff
xwa3 waddr3 ck wa3 vdd vss dff
xwd wdata ck wd vdd vss dff

* CONTROL AND DECODER
xwctl ck we_q wwl_any wp wz_en vdd vss pch_far write_ctrl
* The read port idles: re_q and sae low, so the bitlines stay precharged.
xrctl ck vss vss pch_b rp vdd vss wzr read_ctrl
xwires sae pch_b pch_far wz_en wzr vss control_wires
vsae sae 0 0
xwdec wp wa0 wa1 wa2 wa3
+ ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl_any vdd vss write_decoder

* COLUMN UNDER TEST
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15
+ wd wz_en pch_b sae q wz vdd vddwz vss column

* OTHER COLUMNS OF WORD 9
* The tested row carries the fifteen cells of the other columns, all written 0.
xrow1 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow2 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow3 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow4 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow5 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow6 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow7 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow8 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow9 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow10 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow11 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow12 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow13 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow14 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell
xrow15 vdd vdd vdd vss wwl9 ws9 vdd vss swdr_cell

* OTHER WZ DRIVERS ON WZ_EN
xwz1 vss wz_en wz_other1 vdd vdd vss wz_driver
xwz2 vss wz_en wz_other2 vdd vdd vss wz_driver
xwz3 vss wz_en wz_other3 vdd vdd vss wz_driver
xwz4 vss wz_en wz_other4 vdd vdd vss wz_driver
xwz5 vss wz_en wz_other5 vdd vdd vss wz_driver
xwz6 vss wz_en wz_other6 vdd vdd vss wz_driver
xwz7 vss wz_en wz_other7 vdd vdd vss wz_driver
xwz8 vss wz_en wz_other8 vdd vdd vss wz_driver
xwz9 vss wz_en wz_other9 vdd vdd vss wz_driver
xwz10 vss wz_en wz_other10 vdd vdd vss wz_driver
xwz11 vss wz_en wz_other11 vdd vdd vss wz_driver
xwz12 vss wz_en wz_other12 vdd vdd vss wz_driver
xwz13 vss wz_en wz_other13 vdd vdd vss wz_driver
xwz14 vss wz_en wz_other14 vdd vdd vss wz_driver
xwz15 vss wz_en wz_other15 vdd vdd vss wz_driver

* LINES OF THE OTHER COLUMNS
* The drawn lines of the fifteen other columns on the rows that the benches write, and on wz_en, from the
* extracted column (2.0 to 2.2 fF a column on a row line, 2.1 fF on wz_en).
cws6_lines ws6 vss 30f
cwwl6_lines wwl6 vss 32f
cws9_lines ws9 vss 30f
cwwl9_lines wwl9 vss 32f
cwzen_lines wz_en vss 32f

* OTHER FLOPS ON CK
xff0 vss ck ff_q0 vdd vss dff
xff1 vss ck ff_q1 vdd vss dff
xff2 vss ck ff_q2 vdd vss dff
xff3 vss ck ff_q3 vdd vss dff
xff4 vss ck ff_q4 vdd vss dff
xff5 vss ck ff_q5 vdd vss dff
xff6 vss ck ff_q6 vdd vss dff
xff7 vss ck ff_q7 vdd vss dff
xff8 vss ck ff_q8 vdd vss dff
xff9 vss ck ff_q9 vdd vss dff
xff10 vss ck ff_q10 vdd vss dff
xff11 vss ck ff_q11 vdd vss dff
xff12 vss ck ff_q12 vdd vss dff
xff13 vss ck ff_q13 vdd vss dff
xff14 vss ck ff_q14 vdd vss dff
xff15 vss ck ff_q15 vdd vss dff
xff16 vss ck ff_q16 vdd vss dff
xff17 vss ck ff_q17 vdd vss dff
xff18 vss ck ff_q18 vdd vss dff
xff19 vss ck ff_q19 vdd vss dff

* CLOCK AND WRITE ENABLE PINS
* 200 MHz, high 2.25 ns of 5 ns; the first rise is at 2 ns.
vclk sclk 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 2.15n 5n)
xclkpin sclk 0 0 vstim vstim clk sky130_fd_sc_hd__clkbuf_4
vwe swe 0 {vdd}
xwepin swe 0 0 vstim vstim we sky130_fd_sc_hd__buf_2

* INITIAL STATE
.ic v(xcol.xcell0.a)=0 v(xcol.xcell0.b)={vdd} v(xcol.xcell1.a)=0 v(xcol.xcell1.b)={vdd}
+ v(xcol.xcell2.a)=0 v(xcol.xcell2.b)={vdd} v(xcol.xcell3.a)=0 v(xcol.xcell3.b)={vdd}
+ v(xcol.xcell4.a)=0 v(xcol.xcell4.b)={vdd} v(xcol.xcell5.a)=0 v(xcol.xcell5.b)={vdd}
+ v(xcol.xcell6.a)=0 v(xcol.xcell6.b)={vdd} v(xcol.xcell7.a)=0 v(xcol.xcell7.b)={vdd}
+ v(xcol.xcell8.a)=0 v(xcol.xcell8.b)={vdd} v(xcol.xcell9.a)=0 v(xcol.xcell9.b)={vdd}
+ v(xcol.xcell10.a)=0 v(xcol.xcell10.b)={vdd} v(xcol.xcell11.a)=0 v(xcol.xcell11.b)={vdd}
+ v(xcol.xcell12.a)=0 v(xcol.xcell12.b)={vdd} v(xcol.xcell13.a)=0 v(xcol.xcell13.b)={vdd}
+ v(xcol.xcell14.a)=0 v(xcol.xcell14.b)={vdd} v(xcol.xcell15.a)=0 v(xcol.xcell15.b)={vdd}
