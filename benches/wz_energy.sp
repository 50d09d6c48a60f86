SWDR 16x16 WZ supply: energy of one column for each write pattern

.include write_fixture.spice

* STIMULUS
* Word 9 gets 0, 1, 0 in three cycles from a stored 0 (patterns 0-0, 0-1, 1-0).
vwa0 swa0 0 {vdd}
xwa0pin swa0 0 0 vstim vstim waddr0 sky130_fd_sc_hd__buf_2
vwa1 swa1 0 0
xwa1pin swa1 0 0 vstim vstim waddr1 sky130_fd_sc_hd__buf_2
vwa2 swa2 0 0
xwa2pin swa2 0 0 vstim vstim waddr2 sky130_fd_sc_hd__buf_2
vwa3 swa3 0 {vdd}
xwa3pin swa3 0 0 vstim vstim waddr3 sky130_fd_sc_hd__buf_2
vwd swd 0 pwl(0 0 4.45n 0 4.55n {vdd} 9.45n {vdd} 9.55n 0)
xwdpin swd 0 0 vstim vstim wdata sky130_fd_sc_hd__buf_2

.tran 10p 17n
.save i(vddwz) v(xcol.xcell9.a)

* ENERGY OF EACH WHOLE CYCLE
* The 0-0 write leaves N4 without current, so the 1-0 write's excess over it is the charge that N4
* carries into B and the tail node.
.meas tran q_0to0 integ i(vddwz) from=2n to=7n
.meas tran q_0to1 integ i(vddwz) from=7n to=12n
.meas tran q_1to0 integ i(vddwz) from=12n to=17n
.meas tran e_0to0_fj param='-1e15*vdd*q_0to0'
.meas tran e_0to1_fj param='-1e15*vdd*q_0to1'
.meas tran e_1to0_fj param='-1e15*vdd*q_1to0'
.meas tran ratio param='e_1to0_fj/e_0to1_fj'
.meas tran q_n4_fc param='-1e15*(q_1to0-q_0to0)'

* FINAL STATES
.meas tran a_end0 find v(xcol.xcell9.a) at=6.8n
.meas tran a_end1 find v(xcol.xcell9.a) at=11.8n
.meas tran a_end2 find v(xcol.xcell9.a) at=16.8n
.meas tran pattern_errors param='(a_end0 > vdd/2) + (a_end1 < vdd/2) + (a_end2 > vdd/2)'

.end
