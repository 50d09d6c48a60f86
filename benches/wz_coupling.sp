SWDR 16x16 WZ coupling: read differential at sae with WZ edges inside the read window, from the middle column and its neighbours

.include slice_fixture.spice

* WZ INSIDE THE READ WINDOW
* wz_test rises with the far end of pch_b, when the bitlines start to float, and falls with sae, so that every WZ
* whose d is high falls while the bitlines float and rises while the sense amplifiers resolve. No row is written:
* the columns see WWL low and WS high. The write control's own wz_en drives only its loads.
.param left = 0 own = 0 right = 0
vd_left sd_left 0 {vdd * left}
vd_own sd_own 0 {vdd * own}
vd_right sd_right 0 {vdd * right}
xd_left sd_left 0 0 vstim vstim d_left sky130_fd_sc_hd__buf_2
xd_own sd_own 0 0 vstim vstim d_own sky130_fd_sc_hd__buf_2
xd_right sd_right 0 0 vstim vstim d_right sky130_fd_sc_hd__buf_2
xwz_gate sae pch_far vss vss vdd vdd wz_test_b sky130_fd_sc_hd__and2b_1
xwz_drive wz_test_b vss vss vdd vdd wz_test sky130_fd_sc_hd__buf_4

* COLUMNS
xcol vss rwl1 rwl2 vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ d_left d_own d_right q_left q q_right wz_test pch_b sae vdd vddwz vss column3
xq_left q_left vss vss vdd vdd q_left_b sky130_fd_sc_hd__inv_2
xq_right q_right vss vss vdd vdd q_right_b sky130_fd_sc_hd__inv_2

.save v(vdd) v(sae) v(rdata_q) v(xcol.xcol1.rbl) v(xcol.xcol1.rblb)

* MEASUREMENTS
* Five runs: no WZ edge, then WZ of the middle column, of the left neighbour, of the right neighbour and of all
* three. Each run reads word 1 (a 1) and word 2 (a 0), signed by the expected data. The figure is the largest change
* of either differential from the run without a WZ edge, either way.
.control
set change = 0
set errors = 0
foreach pattern 000 010 100 001 111
  if $pattern eq 010
    alterparam own = 1
  end
  if $pattern eq 100
    alterparam own = 0
    alterparam left = 1
  end
  if $pattern eq 001
    alterparam left = 0
    alterparam right = 1
  end
  if $pattern eq 111
    alterparam left = 1
    alterparam own = 1
  end
  reset
  tran 20p 12n
  let half = v(vdd)[0] / 2
  meas tran rbl_one find v(xcol.xcol1.rbl) when v(sae)=$&half rise=1
  meas tran rblb_one find v(xcol.xcol1.rblb) when v(sae)=$&half rise=1
  meas tran rbl_zero find v(xcol.xcol1.rbl) when v(sae)=$&half rise=2
  meas tran rblb_zero find v(xcol.xcol1.rblb) when v(sae)=$&half rise=2
  meas tran got_one find v(rdata_q) at=10.8n
  meas tran got_zero find v(rdata_q) at=11.9n
  let dv_one = 1000 * (rbl_one - rblb_one)
  let dv_zero = 1000 * (rblb_zero - rbl_zero)
  echo "dv_one_mv_$pattern = $&dv_one"
  echo "dv_zero_mv_$pattern = $&dv_zero"
  if $pattern eq 000
    set ref_one = $&dv_one
    set ref_zero = $&dv_zero
  end
  let worst = max($change, max(abs(dv_one - $ref_one), abs(dv_zero - $ref_zero)))
  set change = $&worst
  let wrong = $errors + (got_one lt half) + (got_zero gt half)
  set errors = $&wrong
end
echo "dv_change_mv = $change"
echo "read_errors = $errors"
.endc
.end
