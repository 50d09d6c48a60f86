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

.save i(vddwz) v(vdd) v(clk) v(ws9) v(wwl9) v(wz) v(xcol.xcell9.a) v(xcol.xcell9.b)

* ENERGY OF EACH WHOLE CYCLE
* Final states are read at the end of each cycle, so that a pattern that did not happen is counted.
.control
tran 20p 22n
let supply = v(vdd)[0]
meas tran q_00 integ i(vddwz) from=2n to=7n
meas tran q_01 integ i(vddwz) from=7n to=12n
meas tran q_11 integ i(vddwz) from=12n to=17n
meas tran q_10 integ i(vddwz) from=17n to=22n
let e00 = -1e15 * supply * q_00
let e01 = -1e15 * supply * q_01
let e11 = -1e15 * supply * q_11
let e10 = -1e15 * supply * q_10
echo "e00_fj = $&e00"
echo "e01_fj = $&e01"
echo "e11_fj = $&e11"
echo "e10_fj = $&e10"

* FINAL STATES
meas tran a_end0 find v(xcol.xcell9.a) at=6.8n
meas tran a_end1 find v(xcol.xcell9.a) at=11.8n
meas tran a_end2 find v(xcol.xcell9.a) at=16.8n
meas tran a_end3 find v(xcol.xcell9.a) at=21.8n
let half = supply / 2
let errors = (a_end0 gt half) + (a_end1 lt half) + (a_end2 lt half) + (a_end3 gt half)
echo "pattern_errors = $&errors"

set wr_singlescale
set wr_vecnames
wrdata model_write.txt v(vdd) v(clk) v(ws9) v(wwl9) v(wz) v(xcol.xcell9.a) v(xcol.xcell9.b)
.endc

.end
