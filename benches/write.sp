SWDR 16x16 write port: all four write patterns on one cell at 45 % duty

.include write_fixture.spice

* STIMULUS
* Five writes at 200 MHz, clock high 2.25 ns of 5 ns: word 6 gets a 1, then word 9 gets 0, 1, 1, 0
* (patterns 0-0, 0-1, 1-1, 1-0). The addresses 6 and 9 differ in every bit.
vwa0 swa0 0 pwl(0 0 4.45n 0 4.55n {vdd})
xwa0pin swa0 0 0 vstim vstim waddr0 sky130_fd_sc_hd__buf_2
vwa1 swa1 0 pwl(0 {vdd} 4.45n {vdd} 4.55n 0)
xwa1pin swa1 0 0 vstim vstim waddr1 sky130_fd_sc_hd__buf_2
vwa2 swa2 0 pwl(0 {vdd} 4.45n {vdd} 4.55n 0)
xwa2pin swa2 0 0 vstim vstim waddr2 sky130_fd_sc_hd__buf_2
vwa3 swa3 0 pwl(0 0 4.45n 0 4.55n {vdd})
xwa3pin swa3 0 0 vstim vstim waddr3 sky130_fd_sc_hd__buf_2
vwd swd 0 pwl(0 {vdd} 4.45n {vdd} 4.55n 0 9.45n 0 9.55n {vdd} 19.45n {vdd} 19.55n 0)
xwdpin swd 0 0 vstim vstim wdata sky130_fd_sc_hd__buf_2

.tran 20p 27n
.save v(ws6) v(wwl6) v(ws9) v(wwl9) v(wz) v(xcol.xcell6.a) v(xcol.xcell9.a) v(xcol.xcell9.b)

* WS BEFORE WWL, EVERY WRITE
.meas tran ws_fall0 when v(ws6)=0.3 fall=1 from=2n to=7n
.meas tran wwl_rise0 when v(wwl6)=0.3 rise=1 from=2n to=7n
.meas tran ws_fall1 when v(ws9)=0.3 fall=1 from=7n to=12n
.meas tran wwl_rise1 when v(wwl9)=0.3 rise=1 from=7n to=12n
.meas tran ws_fall2 when v(ws9)=0.3 fall=1 from=12n to=17n
.meas tran wwl_rise2 when v(wwl9)=0.3 rise=1 from=12n to=17n
.meas tran ws_fall3 when v(ws9)=0.3 fall=1 from=17n to=22n
.meas tran wwl_rise3 when v(wwl9)=0.3 rise=1 from=17n to=22n
.meas tran ws_fall4 when v(ws9)=0.3 fall=1 from=22n to=27n
.meas tran wwl_rise4 when v(wwl9)=0.3 rise=1 from=22n to=27n
.meas tran ws_lead_ps param='1e12*min(min(min(wwl_rise0-ws_fall0, wwl_rise1-ws_fall1), min(wwl_rise2-ws_fall2, wwl_rise3-ws_fall3)), wwl_rise4-ws_fall4)'

* WZ AFTER WWL, EVERY WRITTEN 1
.meas tran wwl_fall0 when v(wwl6)={0.1*vdd} fall=1 from=2n to=7n
.meas tran wz_rise0 when v(wz)={0.1*vdd} rise=1 from=2n to=7n
.meas tran wwl_fall2 when v(wwl9)={0.1*vdd} fall=1 from=12n to=17n
.meas tran wz_rise2 when v(wz)={0.1*vdd} rise=1 from=12n to=17n
.meas tran wwl_fall3 when v(wwl9)={0.1*vdd} fall=1 from=17n to=22n
.meas tran wz_rise3 when v(wz)={0.1*vdd} rise=1 from=17n to=22n
.meas tran wz_gap_ps param='1e12*min(min(wz_rise0-wwl_fall0, wz_rise2-wwl_fall2), wz_rise3-wwl_fall3)'

* 1-TO-0 SETTLE
* Each storage node is timed at its last entry into its band. A cell that never flips leaves no value.
.meas tran wwl_half4 when v(wwl9)={vdd/2} rise=1 from=22n to=27n
.meas tran a_low4 when v(xcol.xcell9.a)={0.1*vdd} fall=last from=22n to=27n
.meas tran b_high4 when v(xcol.xcell9.b)={0.9*vdd} rise=last from=22n to=27n
.meas tran t_settle_ns param='1e9*(max(a_low4, b_high4)-wwl_half4)'

* FINAL STATES
.meas tran a_end0 find v(xcol.xcell6.a) at=6.8n
.meas tran a_end1 find v(xcol.xcell9.a) at=11.8n
.meas tran a_end2 find v(xcol.xcell9.a) at=16.8n
.meas tran a_end3 find v(xcol.xcell9.a) at=21.8n
.meas tran a_end4 find v(xcol.xcell9.a) at=26.8n
.meas tran a_hold find v(xcol.xcell6.a) at=26.8n
.meas tran pattern_errors param='(a_end1 > vdd/2) + (a_end2 < vdd/2) + (a_end3 < vdd/2) + (a_end4 > vdd/2)'
.meas tran hold_errors param='(a_end0 < vdd/2) + (a_hold < vdd/2)'

.end
