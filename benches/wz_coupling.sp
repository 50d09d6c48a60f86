SWDR 16x16 WZ coupling: bitline differential at sae with WZ edges inside the read window, from the middle column and its neighbours

.include ../spice/column.spice
.include ../spice/column3.spice

* SUPPLIES
* The drivers sit on a supply of their own.
vdd vdd 0 {vdd}
vddwz vddwz 0 {vdd}
vstim vstim 0 {vdd}
vss vss 0 0

* TIMING
* Ten reads 4 ns apart, word 1 (a 1) and word 2 (a 0) in turn, with no WZ edge, then WZ of the middle column,
* of the left neighbour, of the right neighbour, and of all three. No row is written: WWL stays low and WS high.
* WZ falls so that it ends at sae, the worst time for the differential, and rises while the sense amplifier
* resolves.
vspch spch 0 pwl(0 0 1.45n 0 1.55n {vdd} 3.35n {vdd} 3.45n 0 5.45n 0 5.55n {vdd} 7.35n {vdd} 7.45n 0 9.45n 0 9.55n {vdd} 11.35n {vdd} 11.45n 0 13.45n 0 13.55n {vdd} 15.35n {vdd} 15.45n 0 17.45n 0 17.55n {vdd} 19.35n {vdd} 19.45n 0 21.45n 0 21.55n {vdd} 23.35n {vdd} 23.45n 0 25.45n 0 25.55n {vdd} 27.35n {vdd} 27.45n 0 29.45n 0 29.55n {vdd} 31.35n {vdd} 31.45n 0 33.45n 0 33.55n {vdd} 35.35n {vdd} 35.45n 0 37.45n 0 37.55n {vdd} 39.35n {vdd} 39.45n 0)
vsrwl1 srwl1 0 pwl(0 0 1.55n 0 1.65n {vdd} 2.55n {vdd} 2.65n 0 9.55n 0 9.65n {vdd} 10.55n {vdd} 10.65n 0 17.55n 0 17.65n {vdd} 18.55n {vdd} 18.65n 0 25.55n 0 25.65n {vdd} 26.55n {vdd} 26.65n 0 33.55n 0 33.65n {vdd} 34.55n {vdd} 34.65n 0)
vsrwl2 srwl2 0 pwl(0 0 5.55n 0 5.65n {vdd} 6.55n {vdd} 6.65n 0 13.55n 0 13.65n {vdd} 14.55n {vdd} 14.65n 0 21.55n 0 21.65n {vdd} 22.55n {vdd} 22.65n 0 29.55n 0 29.65n {vdd} 30.55n {vdd} 30.65n 0 37.55n 0 37.65n {vdd} 38.55n {vdd} 38.65n 0)
vssae ssae 0 pwl(0 0 1.90n 0 2.00n {vdd} 3.45n {vdd} 3.55n 0 5.90n 0 6.00n {vdd} 7.45n {vdd} 7.55n 0 9.90n 0 10.00n {vdd} 11.45n {vdd} 11.55n 0 13.90n 0 14.00n {vdd} 15.45n {vdd} 15.55n 0 17.90n 0 18.00n {vdd} 19.45n {vdd} 19.55n 0 21.90n 0 22.00n {vdd} 23.45n {vdd} 23.55n 0 25.90n 0 26.00n {vdd} 27.45n {vdd} 27.55n 0 29.90n 0 30.00n {vdd} 31.45n {vdd} 31.55n 0 33.90n 0 34.00n {vdd} 35.45n {vdd} 35.55n 0 37.90n 0 38.00n {vdd} 39.45n {vdd} 39.55n 0)
vswzen swzen 0 pwl(0 0 1.40n 0 1.50n {vdd} 2.10n {vdd} 2.20n 0 5.40n 0 5.50n {vdd} 6.10n {vdd} 6.20n 0 9.40n 0 9.50n {vdd} 10.10n {vdd} 10.20n 0 13.40n 0 13.50n {vdd} 14.10n {vdd} 14.20n 0 17.40n 0 17.50n {vdd} 18.10n {vdd} 18.20n 0 21.40n 0 21.50n {vdd} 22.10n {vdd} 22.20n 0 25.40n 0 25.50n {vdd} 26.10n {vdd} 26.20n 0 29.40n 0 29.50n {vdd} 30.10n {vdd} 30.20n 0 33.40n 0 33.50n {vdd} 34.10n {vdd} 34.20n 0 37.40n 0 37.50n {vdd} 38.10n {vdd} 38.20n 0)
vsd_left sd_left 0 pwl(0 0 17.15n 0 17.25n {vdd} 19.55n {vdd} 19.65n 0 21.15n 0 21.25n {vdd} 23.55n {vdd} 23.65n 0 33.15n 0 33.25n {vdd} 35.55n {vdd} 35.65n 0 37.15n 0 37.25n {vdd} 39.55n {vdd} 39.65n 0)
vsd_own sd_own 0 pwl(0 0 9.15n 0 9.25n {vdd} 11.55n {vdd} 11.65n 0 13.15n 0 13.25n {vdd} 15.55n {vdd} 15.65n 0 33.15n 0 33.25n {vdd} 35.55n {vdd} 35.65n 0 37.15n 0 37.25n {vdd} 39.55n {vdd} 39.65n 0)
vsd_right sd_right 0 pwl(0 0 25.15n 0 25.25n {vdd} 27.55n {vdd} 27.65n 0 29.15n 0 29.25n {vdd} 31.55n {vdd} 31.65n 0 33.15n 0 33.25n {vdd} 35.55n {vdd} 35.65n 0 37.15n 0 37.25n {vdd} 39.55n {vdd} 39.65n 0)

* DRIVERS
xpch spch vss vss vstim vstim pch_b sky130_fd_sc_hd__buf_4
xrwl1 srwl1 vss vss vstim vstim rwl1 sky130_fd_sc_hd__buf_4
xrwl2 srwl2 vss vss vstim vstim rwl2 sky130_fd_sc_hd__buf_4
xsae ssae vss vss vstim vstim sae sky130_fd_sc_hd__buf_4
xwzen swzen vss vss vstim vstim wz_en sky130_fd_sc_hd__buf_4
xd_left sd_left vss vss vstim vstim d_left sky130_fd_sc_hd__buf_2
xd_own sd_own vss vss vstim vstim d_own sky130_fd_sc_hd__buf_2
xd_right sd_right vss vss vstim vstim d_right sky130_fd_sc_hd__buf_2

* COLUMNS
xcol vss rwl1 rwl2 vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ d_left d_own d_right q_left q q_right wz_en pch_b sae vdd vddwz vss column3

* LOADS
* A flop's worth of input on every q, and the read access gates and wiring of the thirteen other columns on each
* RWL, so that RWL rises as slowly as in the array
xrwl1_load vss rwl1 vss vss sky130_fd_pr__nfet_01v8 w=10.92 l=0.5
xrwl2_load vss rwl2 vss vss sky130_fd_pr__nfet_01v8 w=10.92 l=0.5
crwl1_lines rwl1 vss 31f
crwl2_lines rwl2 vss 31f
xq_left q_left vss vss vdd vdd q_left_b sky130_fd_sc_hd__inv_2
xq q vss vss vdd vdd q_b sky130_fd_sc_hd__inv_2
xq_right q_right vss vss vdd vdd q_right_b sky130_fd_sc_hd__inv_2

* STORED DATA
* Word 1 holds a 1 and every other word a 0, in all three columns.
.ic v(xcol.xcol0.xcell0.a)=0 v(xcol.xcol0.xcell0.b)={vdd}
.ic v(xcol.xcol0.xcell1.a)={vdd} v(xcol.xcol0.xcell1.b)=0
.ic v(xcol.xcol0.xcell2.a)=0 v(xcol.xcol0.xcell2.b)={vdd}
.ic v(xcol.xcol0.xcell3.a)=0 v(xcol.xcol0.xcell3.b)={vdd}
.ic v(xcol.xcol0.xcell4.a)=0 v(xcol.xcol0.xcell4.b)={vdd}
.ic v(xcol.xcol0.xcell5.a)=0 v(xcol.xcol0.xcell5.b)={vdd}
.ic v(xcol.xcol0.xcell6.a)=0 v(xcol.xcol0.xcell6.b)={vdd}
.ic v(xcol.xcol0.xcell7.a)=0 v(xcol.xcol0.xcell7.b)={vdd}
.ic v(xcol.xcol0.xcell8.a)=0 v(xcol.xcol0.xcell8.b)={vdd}
.ic v(xcol.xcol0.xcell9.a)=0 v(xcol.xcol0.xcell9.b)={vdd}
.ic v(xcol.xcol0.xcell10.a)=0 v(xcol.xcol0.xcell10.b)={vdd}
.ic v(xcol.xcol0.xcell11.a)=0 v(xcol.xcol0.xcell11.b)={vdd}
.ic v(xcol.xcol0.xcell12.a)=0 v(xcol.xcol0.xcell12.b)={vdd}
.ic v(xcol.xcol0.xcell13.a)=0 v(xcol.xcol0.xcell13.b)={vdd}
.ic v(xcol.xcol0.xcell14.a)=0 v(xcol.xcol0.xcell14.b)={vdd}
.ic v(xcol.xcol0.xcell15.a)=0 v(xcol.xcol0.xcell15.b)={vdd}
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
.ic v(xcol.xcol2.xcell0.a)=0 v(xcol.xcol2.xcell0.b)={vdd}
.ic v(xcol.xcol2.xcell1.a)={vdd} v(xcol.xcol2.xcell1.b)=0
.ic v(xcol.xcol2.xcell2.a)=0 v(xcol.xcol2.xcell2.b)={vdd}
.ic v(xcol.xcol2.xcell3.a)=0 v(xcol.xcol2.xcell3.b)={vdd}
.ic v(xcol.xcol2.xcell4.a)=0 v(xcol.xcol2.xcell4.b)={vdd}
.ic v(xcol.xcol2.xcell5.a)=0 v(xcol.xcol2.xcell5.b)={vdd}
.ic v(xcol.xcol2.xcell6.a)=0 v(xcol.xcol2.xcell6.b)={vdd}
.ic v(xcol.xcol2.xcell7.a)=0 v(xcol.xcol2.xcell7.b)={vdd}
.ic v(xcol.xcol2.xcell8.a)=0 v(xcol.xcol2.xcell8.b)={vdd}
.ic v(xcol.xcol2.xcell9.a)=0 v(xcol.xcol2.xcell9.b)={vdd}
.ic v(xcol.xcol2.xcell10.a)=0 v(xcol.xcol2.xcell10.b)={vdd}
.ic v(xcol.xcol2.xcell11.a)=0 v(xcol.xcol2.xcell11.b)={vdd}
.ic v(xcol.xcol2.xcell12.a)=0 v(xcol.xcol2.xcell12.b)={vdd}
.ic v(xcol.xcol2.xcell13.a)=0 v(xcol.xcol2.xcell13.b)={vdd}
.ic v(xcol.xcol2.xcell14.a)=0 v(xcol.xcol2.xcell14.b)={vdd}
.ic v(xcol.xcol2.xcell15.a)=0 v(xcol.xcol2.xcell15.b)={vdd}

.save v(vdd) v(sae) v(q) v(xcol.xcol1.rbl) v(xcol.xcol1.rblb)

* MEASUREMENTS
* Each read is signed by its expected data. The figure is the largest change of the differential from the read
* of the same word with no WZ edge, either way.
.control
tran 20p 41n
let half = v(vdd)[0] / 2
meas tran rbl_0 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=1
meas tran rblb_0 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=1
meas tran q_0 find v(q) at=4.3n
meas tran rbl_1 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=2
meas tran rblb_1 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=2
meas tran q_1 find v(q) at=8.3n
meas tran rbl_2 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=3
meas tran rblb_2 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=3
meas tran q_2 find v(q) at=12.3n
meas tran rbl_3 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=4
meas tran rblb_3 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=4
meas tran q_3 find v(q) at=16.3n
meas tran rbl_4 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=5
meas tran rblb_4 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=5
meas tran q_4 find v(q) at=20.3n
meas tran rbl_5 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=6
meas tran rblb_5 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=6
meas tran q_5 find v(q) at=24.3n
meas tran rbl_6 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=7
meas tran rblb_6 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=7
meas tran q_6 find v(q) at=28.3n
meas tran rbl_7 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=8
meas tran rblb_7 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=8
meas tran q_7 find v(q) at=32.3n
meas tran rbl_8 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=9
meas tran rblb_8 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=9
meas tran q_8 find v(q) at=36.3n
meas tran rbl_9 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=10
meas tran rblb_9 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=10
meas tran q_9 find v(q) at=40.3n
let dv_0 = 1000 * (rbl_0 - rblb_0)
let dv_1 = 1000 * (rblb_1 - rbl_1)
let dv_2 = 1000 * (rbl_2 - rblb_2)
let dv_3 = 1000 * (rblb_3 - rbl_3)
let dv_4 = 1000 * (rbl_4 - rblb_4)
let dv_5 = 1000 * (rblb_5 - rbl_5)
let dv_6 = 1000 * (rbl_6 - rblb_6)
let dv_7 = 1000 * (rblb_7 - rbl_7)
let dv_8 = 1000 * (rbl_8 - rblb_8)
let dv_9 = 1000 * (rblb_9 - rbl_9)
let change = 0
let change = max(change, abs(dv_2 - dv_0))
let change = max(change, abs(dv_3 - dv_1))
let change = max(change, abs(dv_4 - dv_0))
let change = max(change, abs(dv_5 - dv_1))
let change = max(change, abs(dv_6 - dv_0))
let change = max(change, abs(dv_7 - dv_1))
let change = max(change, abs(dv_8 - dv_0))
let change = max(change, abs(dv_9 - dv_1))
echo "dv_one_mv = $&dv_0"
echo "dv_zero_mv = $&dv_1"
echo "dv_change_mv = $&change"
let errors = (q_0 lt half) + (q_1 gt half) + (q_2 lt half) + (q_3 gt half) + (q_4 lt half) + (q_5 gt half) + (q_6 lt half) + (q_7 gt half) + (q_8 lt half) + (q_9 gt half)
echo "read_errors = $&errors"
.endc
.end
