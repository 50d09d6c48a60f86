SWDR 16x16 write port under mismatch: 1-to-0 write at 45 % duty

.include write_fixture.spice

* STIMULUS
* Word 9 gets 1, then 0.
vwa0 swa0 0 {vdd}
xwa0pin swa0 0 0 vstim vstim waddr0 sky130_fd_sc_hd__buf_2
vwa1 swa1 0 0
xwa1pin swa1 0 0 vstim vstim waddr1 sky130_fd_sc_hd__buf_2
vwa2 swa2 0 0
xwa2pin swa2 0 0 vstim vstim waddr2 sky130_fd_sc_hd__buf_2
vwa3 swa3 0 {vdd}
xwa3pin swa3 0 0 vstim vstim waddr3 sky130_fd_sc_hd__buf_2
vwd swd 0 pwl(0 {vdd} 4.45n {vdd} 4.55n 0)
xwdpin swd 0 0 vstim vstim wdata sky130_fd_sc_hd__buf_2

.tran 20p 12n
.save v(wwl9) v(xcol.xcell9.a) v(xcol.xcell9.b)

* 1-TO-0 SETTLE
* Each storage node is timed at its last entry into its band. A cell that never flips leaves no value.
.meas tran wwl_half1 when v(wwl9)={vdd/2} rise=1 from=7n to=12n
.meas tran a_low1 when v(xcol.xcell9.a)={0.1*vdd} fall=last from=7n to=12n
.meas tran b_high1 when v(xcol.xcell9.b)={0.9*vdd} rise=last from=7n to=12n
.meas tran t_settle_ns param='1e9*(max(a_low1, b_high1)-wwl_half1)'

* FINAL STATES
* A write that flips and then falls back still leaves a settle time above, so the states are read
* after each write as well.
.meas tran a_one find v(xcol.xcell9.a) at=6n
.meas tran a_zero find v(xcol.xcell9.a) at=11.9n
.meas tran b_zero find v(xcol.xcell9.b) at=11.9n
.meas tran final_errors param='(a_one < 0.9*vdd) + (a_zero > 0.1*vdd) + (b_zero < 0.9*vdd)'

.end
