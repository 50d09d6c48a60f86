SWDR 16x16 model fit: WZ supply energy of one column for each write pattern

.include write_fixture.spice

* STIMULUS
* Word 9 gets 0, 1, 1, 0 in four cycles from a stored 0 (patterns 0-0, 0-1, 1-1, 1-0).
vwa0 swa0 0 {vdd}
xwa0pin swa0 0 0 vstim vstim waddr0 sky130_fd_sc_hd__buf_2
vwa1 swa1 0 0
xwa1pin swa1 0 0 vstim vstim waddr1 sky130_fd_sc_hd__buf_2
vwa2 swa2 0 0
xwa2pin swa2 0 0 vstim vstim waddr2 sky130_fd_sc_hd__buf_2
vwa3 swa3 0 {vdd}
xwa3pin swa3 0 0 vstim vstim waddr3 sky130_fd_sc_hd__buf_2
vwd swd 0 pwl(0 0 4.45n 0 4.55n {vdd} 14.45n {vdd} 14.55n 0)
xwdpin swd 0 0 vstim vstim wdata sky130_fd_sc_hd__buf_2

.tran 20p 22n
.save i(vddwz) v(vdd) v(clk) v(ws9) v(wwl9) v(xcol.wz) v(xcol.xcell9.a) v(xcol.xcell9.b)

* ENERGY OF EACH WHOLE CYCLE
.meas tran q_00 integ i(vddwz) from=2n to=7n
.meas tran q_01 integ i(vddwz) from=7n to=12n
.meas tran q_11 integ i(vddwz) from=12n to=17n
.meas tran q_10 integ i(vddwz) from=17n to=22n
.meas tran e00_fj param='-1e15*vdd*q_00'
.meas tran e01_fj param='-1e15*vdd*q_01'
.meas tran e11_fj param='-1e15*vdd*q_11'
.meas tran e10_fj param='-1e15*vdd*q_10'

* FINAL STATES
.meas tran a_end0 find v(xcol.xcell9.a) at=6.8n
.meas tran a_end1 find v(xcol.xcell9.a) at=11.8n
.meas tran a_end2 find v(xcol.xcell9.a) at=16.8n
.meas tran a_end3 find v(xcol.xcell9.a) at=21.8n
.meas tran pattern_errors param='(a_end0 > vdd/2) + (a_end1 < vdd/2) + (a_end2 < vdd/2) + (a_end3 > vdd/2)'

.control
run
set wr_singlescale
set wr_vecnames
wrdata model_write.txt v(vdd) v(clk) v(ws9) v(wwl9) v(xcol.wz) v(xcol.xcell9.a) v(xcol.xcell9.b)
.endc

.end
