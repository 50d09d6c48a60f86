* Column slice: the column, the replica timer, two read rows and one written row, with the loads of a full array

.include ../spice/column.spice
.include ../spice/row_wires.spice
.include ../spice/control_wires.spice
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
* rbl must stay high, and cycle 2 reads word 2 (a 0), for which rblb must stay high. WZ couples into rblb far more
* than into rbl, because N4 lies under the rblb track.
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
xrep rp pch_far trim0 trim1 trim2 sae vdd vss replica_timer
xwires sae pch_b pch_far wz_en wzr vss control_wires

* READ ROWS 1 AND 2
* The high predecode line 0 is static, so the NANDs of rows 1 and 2 see vdd on pb.
xpre ra0 ra1 rp low0_near low1_near low2_near low3_near vdd vss predecoder
xlow0 low0_near low0 vss predecode_wire
xlow1 low1_near low1 vss predecode_wire
xlow2 low2_near low2 vss predecode_wire
xlow3 low3_near low3 vss predecode_wire
xnand1 low1 vdd selb1 vdd vss dec_nand
xnand2 low2 vdd selb2 vdd vss dec_nand
xdrive1 selb1 rwl_off rwl_near1 vdd vss wl_driver
xdrive2 selb2 rwl_off rwl_near2 vdd vss wl_driver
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

* COLUMN UNDER TEST
xcol vss rwl1 rwl2 vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss wwl9 vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd ws9 vdd vdd vdd vdd vdd vdd
+ wd wz_en pch_b sae q wz vdd vddwz vss column

* OUTPUT
xout q rdata vdd vss out_driver
xcapture ck rdata vss vss vdd vdd rdata_q sky130_fd_sc_hd__dfxtp_1
crdata rdata vss 20f

* LOADS OF THE REST OF THE ARRAY
* Gate loads of the fifteen other columns, of the fourteen other RWL drivers' inhibit inputs and of the registers
* left out, as wide devices.
xrwl1_low vss rwl1 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.5
xrwl1_high vdd rwl1 vdd vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.5
xrwl2_low vss rwl2 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.5
xrwl2_high vdd rwl2 vdd vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.5
xws9_load vss ws9 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15
xwwl9_load vdd wwl9 vdd vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15
xlow1_load_n vss low1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
xlow1_load_p vdd low1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15
xlow2_load_n vss low2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
xlow2_load_p vdd low2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15
xlow0_load_n vss low0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
xlow0_load_p vdd low0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xlow3_load_n vss low3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
xlow3_load_p vdd low3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xsae_load_n vss sae vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3
xsae_load_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=55.2 l=0.15
xpch_load vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=39.6 l=0.15
xwzen_load_n vss wz_en vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15
xwzen_load_p vdd wz_en vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15
xoff_load_n vss rwl_off vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15
xoff_load_p vdd rwl_off vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15
xck_load_n vss ck vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=0.15
xck_load_p vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=19.32 l=0.15

* LINES OF THE REST OF THE ARRAY
* The drawn lines of the fifteen other columns, from the extracted column: 2.0 to 2.4 fF a column on each row
* line, 1.7 fF on pch_b, 5.1 fF on sae and 2.1 fF on wz_en.
crwl1_lines rwl1 vss 36f
crwl2_lines rwl2 vss 36f
cws9_lines ws9 vss 30f
cwwl9_lines wwl9 vss 32f
cpch_lines pch_b vss 25f
csae_lines sae vss 77f
cwzen_lines wz_en vss 32f

* STORED DATA
* Word 1 holds a 1, every other word a 0.
.ic v(xcol.xcell0.a)=0 v(xcol.xcell0.b)={vdd}
.ic v(xcol.xcell1.a)={vdd} v(xcol.xcell1.b)=0
.ic v(xcol.xcell2.a)=0 v(xcol.xcell2.b)={vdd}
.ic v(xcol.xcell3.a)=0 v(xcol.xcell3.b)={vdd}
.ic v(xcol.xcell4.a)=0 v(xcol.xcell4.b)={vdd}
.ic v(xcol.xcell5.a)=0 v(xcol.xcell5.b)={vdd}
.ic v(xcol.xcell6.a)=0 v(xcol.xcell6.b)={vdd}
.ic v(xcol.xcell7.a)=0 v(xcol.xcell7.b)={vdd}
.ic v(xcol.xcell8.a)=0 v(xcol.xcell8.b)={vdd}
.ic v(xcol.xcell9.a)=0 v(xcol.xcell9.b)={vdd}
.ic v(xcol.xcell10.a)=0 v(xcol.xcell10.b)={vdd}
.ic v(xcol.xcell11.a)=0 v(xcol.xcell11.b)={vdd}
.ic v(xcol.xcell12.a)=0 v(xcol.xcell12.b)={vdd}
.ic v(xcol.xcell13.a)=0 v(xcol.xcell13.b)={vdd}
.ic v(xcol.xcell14.a)=0 v(xcol.xcell14.b)={vdd}
.ic v(xcol.xcell15.a)=0 v(xcol.xcell15.b)={vdd}
