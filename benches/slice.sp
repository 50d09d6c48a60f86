column slice: bitline differential at sae with aggressor writes, at the trimmed code, at code 4 and at code 1

.include ../spice/column_wires.spice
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

* CLOCK
* Rises at 1 ns and 6 ns, high for 2.25 ns (45 % duty).
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.2n 5n)
xclk_pin clk_src 0 0 vstim vstim clk sky130_fd_sc_hd__clkbuf_4
xclk clk ck vdd vss clk_buf

* PINS
* Cycle 1 reads word 1 (a 1) while word 9 is written with a 1, so WZ falls beside rbl, which must
* stay high. Cycle 2 reads word 2 (a 0) while word 9 is written with a 0 and the neighbouring
* column writes a 1, so its WZ falls beside rblb, which must stay high.
vra0 sra0 0 pwl(0 {vdd} 3.7n {vdd} 3.8n 0)
vra1 sra1 0 pwl(0 0 3.7n 0 3.8n {vdd})
vwd swd 0 pwl(0 {vdd} 3.7n {vdd} 3.8n 0)
xra0_pin sra0 0 0 vstim vstim raddr0 sky130_fd_sc_hd__buf_2
xra1_pin sra1 0 0 vstim vstim raddr1 sky130_fd_sc_hd__buf_2
xwd_pin swd 0 0 vstim vstim wdata sky130_fd_sc_hd__buf_2

* REGISTERS
xra0 raddr0 ck ra0 vdd vss dff
xra1 raddr1 ck ra1 vdd vss dff
xwd wdata ck wd vdd vss dff

* CONTROL
* re and we are held high: both ports act in every cycle.
xrctl ck vdd sae pch_b rp vdd vss read_ctrl
xwctl ck vdd wwl_any wp wz_en vdd vss write_ctrl
xrep rp pch_b trim0 trim1 trim2 sae vdd vss replica_timer
xwires sae pch_b wz_en vss control_wires

* READ ROWS 1 AND 2
* The high predecode line 0 is static, so the NANDs of rows 1 and 2 see vdd on pb.
xpre ra0 ra1 rp low0_near low1_near low2_near low3_near vdd vss predecoder
xlow0 low0_near low0 vss predecode_wire
xlow1 low1_near low1 vss predecode_wire
xlow2 low2_near low2 vss predecode_wire
xlow3 low3_near low3 vss predecode_wire
xnand1 low1 vdd selb1 vdd vss dec_nand
xnand2 low2 vdd selb2 vdd vss dec_nand
xdrive1 selb1 vss rwl_near1 vdd vss wl_driver
xdrive2 selb2 vss rwl_near2 vdd vss wl_driver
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
+ wd wz_en pch_b sae q wz wz_nb vdd vddwz vss column

* NEIGHBOURING COLUMN'S WZ
* It writes the complement of the tested column, with a WZ line of 16 drains and 8 fF of wire.
xwd_nb wd vss vss vdd vdd wd_nb sky130_fd_sc_hd__inv_1
xwz_nb wd_nb wz_en wz_nb vdd vddwz vss wz_driver
cwz_nb wz_nb vss 12f

* OUTPUT
xout q rdata vdd vss out_driver
xcapture ck rdata vss vss vdd vdd rdata_q sky130_fd_sc_hd__dfxtp_1
crdata rdata vss 20f

* LOADS OF THE REST OF THE ARRAY
* Gate loads of the fifteen other columns and of the registers left out, as wide devices.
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
xck_load_n vss ck vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=0.15
xck_load_p vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=19.32 l=0.15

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

.save v(xcol.rbl) v(xcol.rblb) v(sae) v(vdd)

* MEASUREMENTS
* Each read is signed by its expected data, so a positive figure is a differential of the right sign.
* Each run has measures of its own names, because a failed measure keeps the value of the run before.
.control
tran 10p 11n
let half = v(vdd)[0] / 2
meas tran rbl_1 find v(xcol.rbl) when v(sae)=$&half rise=1
meas tran rblb_1 find v(xcol.rblb) when v(sae)=$&half rise=1
meas tran rbl_2 find v(xcol.rbl) when v(sae)=$&half rise=2
meas tran rblb_2 find v(xcol.rblb) when v(sae)=$&half rise=2
let dv_trim = 1000 * min(rbl_1 - rblb_1, rblb_2 - rbl_2)
echo "dv_trim_mv = $&dv_trim"
alterparam code = 4
reset
tran 10p 11n
let half = v(vdd)[0] / 2
meas tran mid_rbl_1 find v(xcol.rbl) when v(sae)=$&half rise=1
meas tran mid_rblb_1 find v(xcol.rblb) when v(sae)=$&half rise=1
meas tran mid_rbl_2 find v(xcol.rbl) when v(sae)=$&half rise=2
meas tran mid_rblb_2 find v(xcol.rblb) when v(sae)=$&half rise=2
let dv_mid = 1000 * min(mid_rbl_1 - mid_rblb_1, mid_rblb_2 - mid_rbl_2)
echo "dv_mid_mv = $&dv_mid"
alterparam code = 1
reset
tran 10p 11n
let half = v(vdd)[0] / 2
meas tran low_rbl_1 find v(xcol.rbl) when v(sae)=$&half rise=1
meas tran low_rblb_1 find v(xcol.rblb) when v(sae)=$&half rise=1
meas tran low_rbl_2 find v(xcol.rbl) when v(sae)=$&half rise=2
meas tran low_rblb_2 find v(xcol.rblb) when v(sae)=$&half rise=2
let dv_code1 = 1000 * min(low_rbl_1 - low_rblb_1, low_rblb_2 - low_rbl_2)
echo "dv_code1_mv = $&dv_code1"
.endc
.end
