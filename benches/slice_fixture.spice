* Column slice: the drawn three-column piece, the replica timer, two read rows and one written row, with the loads of
* a full array. The middle column is measured between its drawn neighbours.

.include ../spice/column.spice
.include ../spice/column3.spice
.include ../spice/row_wires.spice
.include ../spice/control_wires.spice
.include ../spice/replica_wires.spice
.include ../trim/codes.spice

* SUPPLIES
* The pin drivers sit on a supply of their own.
vdd vdd 0 {vdd}
vddwz vddwz 0 {vdd}
vstim vstim 0 {vdd}
vss vss 0 0

* TRIM PINS
.param code = {trim_code}
vtrim0 trim0_src 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_src 0 {vdd * floor(code / 4)}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
vcode code_now 0 {code}

* CLOCK
* Rises at 1 ns and 6 ns, high for 2.25 ns (45 % duty).
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.2n 5n)
xclk_pin clk_src 0 0 vstim vstim clk sky130_fd_sc_hd__clkbuf_4
xclk clk ck vdd vss clk_buf

* PINS
* Word 9 is written with a 1 in both cycles, so WZ falls during each read. Cycle 1 reads word 1 (a 1), for which
* rbl must stay high, and cycle 2 reads word 2 (a 0), for which rblb must stay high.
vra0 sra0 0 pwl(0 {vdd} 3.7n {vdd} 3.8n 0)
vra1 sra1 0 pwl(0 0 3.7n 0 3.8n {vdd})
vwd swd 0 {vdd}
xra0_pin sra0 0 0 vstim vstim raddr0 sky130_fd_sc_hd__buf_2
xra1_pin sra1 0 0 vstim vstim raddr1 sky130_fd_sc_hd__buf_2
xwd_pin swd 0 0 vstim vstim wdata sky130_fd_sc_hd__buf_2

* REGISTERS
xra0 raddr0 ck ra0 vdd vss dff
xra1 raddr1 ck ra1 vdd vss dff
xwd wdata ck wd vdd vss dff

* CONTROL
* re and we are held high: both ports act in every cycle.
xrctl ck vdd sae pch_b rp vdd vss wzr read_ctrl
xwctl ck vdd wwl_any wp wz_en vdd vss pch_far write_ctrl
xren pch_far sae rwl_off vdd vss read_enable
xrep rp pch_far trim0 trim1 trim2 sae rep_wl_near rep_wl rblr_near rblr vdd vss replica_timer
xwires sae pch_b pch_far wz_en wzr vss control_wires
xrep_wires rep_wl_near rep_wl rblr_near rblr rwl_off rwl_off_far vss replica_wires

* READ ROWS 1 AND 2
* The high predecode line 0 is static, so the NANDs of rows 1 and 2 see vdd on pb.
xpre ra0 ra1 rp low0_near low1_near low2_near low3_near vdd vss predecoder
xlow0 low0_near low0 vss predecode_wire
xlow1 low1_near low1 vss predecode_wire
xlow2 low2_near low2 vss predecode_wire
xlow3 low3_near low3 vss predecode_wire
xnand1 low1 vdd selb1 vdd vss dec_nand
xnand2 low2 vdd selb2 vdd vss dec_nand
xdrive1 selb1 rwl_off_far rwl_near1 vdd vss wl_driver
xdrive2 selb2 rwl_off_far rwl_near2 vdd vss wl_driver
xline1 rwl_near1 rwl1 vss row_wire
xline2 rwl_near2 rwl2 vss row_wire

* WRITE ROW 9
* The write pulse enters the row NAND directly. The predecoder stage that this skips only
* delays WS and WWL, and the WZ fall is set by wz_en.
xnand9 wp vdd selb9 vdd vss dec_nand
xws9 selb9 wwl9 ws_near9 vdd vss ws_driver
xwwl9 selb9 ws9 wwl_near9 vdd vss wl_driver
xws_line9 ws_near9 ws9 vss row_wire
xwwl_line9 wwl_near9 wwl9 vss row_wire
xany vss vss vss vss vss vss vss vss vss wwl9 vss vss vss vss vss vss wwl_any vdd vss wwl_or16

* OUTPUT
xout q rdata vdd vss out_driver
xcapture ck rdata vss vss vdd vdd rdata_q sky130_fd_sc_hd__dfxtp_1
crdata rdata vss 20f

* LOADS OF THE REST OF THE ARRAY
* Gate loads of the thirteen other columns, of the fourteen other RWL drivers' inhibit inputs and of the registers
* left out, as wide devices.
xrwl1_low vss rwl1 vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.5
xrwl1_high vdd rwl1 vdd vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.5
xrwl2_low vss rwl2 vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.5
xrwl2_high vdd rwl2 vdd vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.5
xws9_load vss ws9 vss vss sky130_fd_pr__nfet_01v8 w=8.32 l=0.15
xwwl9_load vdd wwl9 vdd vss sky130_fd_pr__nfet_01v8 w=16.38 l=0.15
xlow1_load_n vss low1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
xlow1_load_p vdd low1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15
xlow2_load_n vss low2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
xlow2_load_p vdd low2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15
xlow0_load_n vss low0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
xlow0_load_p vdd low0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xlow3_load_n vss low3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
xlow3_load_p vdd low3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xsae_load_n vss sae vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.3
xsae_load_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=47.84 l=0.15
xpch_load vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=34.32 l=0.15
xwzen_load_n vss wz_en vss vss sky130_fd_pr__nfet_01v8 w=10.92 l=0.15
xwzen_load_p vdd wz_en vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15
xoff_load_n vss rwl_off_far vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15
xoff_load_p vdd rwl_off_far vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15
xck_load_n vss ck vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=0.15
xck_load_p vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=19.32 l=0.15

* LINES OF THE REST OF THE ARRAY
* The drawn lines of the thirteen other columns, from the extracted column: 2.0 to 2.4 fF a column on each row
* line, 1.7 fF on pch_b, 5.1 fF on sae and 2.1 fF on wz_en.
crwl1_lines rwl1 vss 31f
crwl2_lines rwl2 vss 31f
cws9_lines ws9 vss 26f
cwwl9_lines wwl9 vss 28f
cpch_lines pch_b vss 22f
csae_lines sae vss 66f
cwzen_lines wz_en vss 27f

* STORED DATA
* Word 1 holds a 1, every other word a 0. With nb = 1 the neighbours hold the same data, so the line beside
* the middle column's high bitline falls with it; with nb = 0 they hold the opposite data.
.param nb = 1
.ic v(xcol.xcol1.xcell0.a)=0 v(xcol.xcol1.xcell0.b)={vdd}
.ic v(xcol.xcol1.xcell1.a)={vdd} v(xcol.xcol1.xcell1.b)=0
.ic v(xcol.xcol1.xcell2.a)=0 v(xcol.xcol1.xcell2.b)={vdd}
.ic v(xcol.xcol1.xcell3.a)=0 v(xcol.xcol1.xcell3.b)={vdd}
.ic v(xcol.xcol1.xcell4.a)=0 v(xcol.xcol1.xcell4.b)={vdd}
.ic v(xcol.xcol1.xcell5.a)=0 v(xcol.xcol1.xcell5.b)={vdd}
.ic v(xcol.xcol1.xcell6.a)=0 v(xcol.xcol1.xcell6.b)={vdd}
.ic v(xcol.xcol1.xcell7.a)=0 v(xcol.xcol1.xcell7.b)={vdd}
.ic v(xcol.xcol1.xcell8.a)=0 v(xcol.xcol1.xcell8.b)={vdd}
.ic v(xcol.xcol1.xcell9.a)=0 v(xcol.xcol1.xcell9.b)={vdd}
.ic v(xcol.xcol1.xcell10.a)=0 v(xcol.xcol1.xcell10.b)={vdd}
.ic v(xcol.xcol1.xcell11.a)=0 v(xcol.xcol1.xcell11.b)={vdd}
.ic v(xcol.xcol1.xcell12.a)=0 v(xcol.xcol1.xcell12.b)={vdd}
.ic v(xcol.xcol1.xcell13.a)=0 v(xcol.xcol1.xcell13.b)={vdd}
.ic v(xcol.xcol1.xcell14.a)=0 v(xcol.xcol1.xcell14.b)={vdd}
.ic v(xcol.xcol1.xcell15.a)=0 v(xcol.xcol1.xcell15.b)={vdd}
.ic v(xcol.xcol0.xcell0.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell0.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell0.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell0.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell1.a)={vdd * abs(nb - 0)} v(xcol.xcol0.xcell1.b)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell1.a)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell1.b)={vdd * abs(nb - 1)}
.ic v(xcol.xcol0.xcell2.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell2.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell2.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell2.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell3.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell3.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell3.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell3.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell4.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell4.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell4.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell4.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell5.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell5.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell5.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell5.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell6.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell6.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell6.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell6.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell7.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell7.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell7.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell7.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell8.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell8.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell8.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell8.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell9.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell9.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell9.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell9.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell10.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell10.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell10.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell10.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell11.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell11.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell11.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell11.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell12.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell12.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell12.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell12.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell13.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell13.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell13.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell13.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell14.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell14.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell14.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell14.b)={vdd * abs(nb - 0)}
.ic v(xcol.xcol0.xcell15.a)={vdd * abs(nb - 1)} v(xcol.xcol0.xcell15.b)={vdd * abs(nb - 0)} v(xcol.xcol2.xcell15.a)={vdd * abs(nb - 1)} v(xcol.xcol2.xcell15.b)={vdd * abs(nb - 0)}
