* SWDR 16x16 two-port register file

.subckt swdr16x16 clk we waddr0 waddr1 waddr2 waddr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ re raddr0 raddr1 raddr2 raddr3
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ trim0 trim1 trim2 vdd vddwz vss

* CLOCK
xclk clk ck vdd vss clk_buf

* WRITE PORT REGISTERS
xwe we ck we_q vdd vss dff
xwa0 waddr0 ck wa0 vdd vss dff
xwa1 waddr1 ck wa1 vdd vss dff
xwa2 waddr2 ck wa2 vdd vss dff
xwa3 waddr3 ck wa3 vdd vss dff
xwd0 wdata0 ck wd0 vdd vss dff
xwd1 wdata1 ck wd1 vdd vss dff
xwd2 wdata2 ck wd2 vdd vss dff
xwd3 wdata3 ck wd3 vdd vss dff
xwd4 wdata4 ck wd4 vdd vss dff
xwd5 wdata5 ck wd5 vdd vss dff
xwd6 wdata6 ck wd6 vdd vss dff
xwd7 wdata7 ck wd7 vdd vss dff
xwd8 wdata8 ck wd8 vdd vss dff
xwd9 wdata9 ck wd9 vdd vss dff
xwd10 wdata10 ck wd10 vdd vss dff
xwd11 wdata11 ck wd11 vdd vss dff
xwd12 wdata12 ck wd12 vdd vss dff
xwd13 wdata13 ck wd13 vdd vss dff
xwd14 wdata14 ck wd14 vdd vss dff
xwd15 wdata15 ck wd15 vdd vss dff

* READ PORT REGISTERS
xre re ck re_q vdd vss dff
xra0 raddr0 ck ra0 vdd vss dff
xra1 raddr1 ck ra1 vdd vss dff
xra2 raddr2 ck ra2 vdd vss dff
xra3 raddr3 ck ra3 vdd vss dff

* CONTROL
xwctl ck we_q wwl_any wp wz_en vdd vss pch_far write_ctrl
xrctl ck re_q sae pch_b rp vdd vss wzr read_ctrl
xren pch_far sae rwl_off vdd vss read_enable
xrep rp pch_far trim0 trim1 trim2 sae rep_wl_near rep_wl rblr_near rblr vdd vss replica_timer
xwires sae pch_b pch_far wz_en wzr vss control_wires
xrep_wires rep_wl_near rep_wl rblr_near rblr rwl_off rwl_off_far vss replica_wires

* DECODERS
xwdec wp wa0 wa1 wa2 wa3
+ ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl_any vdd vss write_decoder
xrdec rp rwl_off_far ra0 ra1 ra2 ra3
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss read_decoder

* ARRAY
xarray
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ wz_en pch_b sae vdd vddwz vss array

* OUTPUTS
xout0 q0 rdata0 vdd vss out_driver
xout1 q1 rdata1 vdd vss out_driver
xout2 q2 rdata2 vdd vss out_driver
xout3 q3 rdata3 vdd vss out_driver
xout4 q4 rdata4 vdd vss out_driver
xout5 q5 rdata5 vdd vss out_driver
xout6 q6 rdata6 vdd vss out_driver
xout7 q7 rdata7 vdd vss out_driver
xout8 q8 rdata8 vdd vss out_driver
xout9 q9 rdata9 vdd vss out_driver
xout10 q10 rdata10 vdd vss out_driver
xout11 q11 rdata11 vdd vss out_driver
xout12 q12 rdata12 vdd vss out_driver
xout13 q13 rdata13 vdd vss out_driver
xout14 q14 rdata14 vdd vss out_driver
xout15 q15 rdata15 vdd vss out_driver

.ends swdr16x16
