SWDR 16x16 column slice: bitline differential at sae with aggressor writes, at the trimmed code, at code 4 and at code 1

.include slice_fixture.spice
.include slice_columns.spice

.save v(xcol.xcol1.rbl) v(xcol.xcol1.rblb) v(sae) v(vdd) v(pch_far) v(rwl1) v(rwl2) v(rdata_q)
.save v(xcol.xcol1.xcell1.a) v(xcol.xcol1.xcell2.b) v(rblr_near) v(code_now)

* MEASUREMENTS
* Each read is signed by its expected data, so a positive figure is a differential of the right sign. The trimmed
* code runs with both neighbour patterns and keeps the worse.
* Each run has measures of its own names, because a failed measure keeps the value of the run before.
* The captured data of cycle 1 (a 1) is read before the third clock rise, that of cycle 2 (a 0) after it.
.control
tran 20p 12n
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
meas tran rbl_1 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=1
meas tran rblb_1 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=1
meas tran rbl_2 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=2
meas tran rblb_2 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=2
let dv_same = 1000 * min(rbl_1 - rblb_1, rblb_2 - rbl_2)
meas tran pch_1 when v(pch_far)=$&high rise=1
meas tran pch_2 when v(pch_far)=$&high rise=2
meas tran rwl_1 when v(rwl1)=$&low rise=1
meas tran rwl_2 when v(rwl2)=$&low rise=1
let pch_margin = 1e12 * min(rwl_1 - pch_1, rwl_2 - pch_2)
echo "pch_rwl_margin_ps = $&pch_margin"
meas tran high_1 min v(xcol.xcol1.xcell1.a) from=1n to=6n
meas tran high_2 min v(xcol.xcol1.xcell2.b) from=6n to=11n
let dip = 1000 * (v(vdd)[0] - min(high_1, high_2))
echo "cell_dip_mv = $&dip"
meas tran rblr_low min v(rblr_near) from=1n to=12n
let rblr_min = 1000 * rblr_low
echo "rblr_min_mv = $&rblr_min"
meas tran got_1 find v(rdata_q) at=10.8n
meas tran got_2 find v(rdata_q) at=11.9n
let errors_same = (got_1 lt half) + (got_2 gt half)
set same_errors = $&errors_same
set same_dv = $&dv_same
let trimmed = v(code_now)[0]
set trimmed_code = $&trimmed

* NEIGHBOURS WITH THE OPPOSITE DATA
alterparam nb = 0
reset
tran 20p 12n
let half = v(vdd)[0] / 2
meas tran opp_rbl_1 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=1
meas tran opp_rblb_1 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=1
meas tran opp_rbl_2 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=2
meas tran opp_rblb_2 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=2
let dv_opposite = 1000 * min(opp_rbl_1 - opp_rblb_1, opp_rblb_2 - opp_rbl_2)
echo "dv_same_mv = $same_dv"
echo "dv_opposite_mv = $&dv_opposite"
let dv_trim = min($same_dv, dv_opposite)
echo "dv_trim_mv = $&dv_trim"
meas tran opp_got_1 find v(rdata_q) at=10.8n
meas tran opp_got_2 find v(rdata_q) at=11.9n
let errors_trim = $same_errors + (opp_got_1 lt half) + (opp_got_2 gt half)
set trim_errors = $&errors_trim
set dv_trim_kept = $&dv_trim
alterparam nb = 1
* CODE 4
* The run ends about 0.8 ns after the second read's sae at ss, which is all that its measures need.
alterparam code = 4
reset
tran 20p 9.5n
let half = v(vdd)[0] / 2
meas tran mid_rbl_1 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=1
meas tran mid_rblb_1 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=1
meas tran mid_rbl_2 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=2
meas tran mid_rblb_2 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=2
let dv_mid = 1000 * min(mid_rbl_1 - mid_rblb_1, mid_rblb_2 - mid_rbl_2)
echo "dv_mid_mv = $&dv_mid"

* CODE 1
* Where the trimmed code is 1 the runs are the same, so its reads count twice and are not rerun. Code 1 runs
* with the neighbours that hurt, which hold the same data.
if $trimmed_code eq 1
  echo "dv_code1_mv = $dv_trim_kept"
  let errors = 2 * $trim_errors
  echo "read_errors = $&errors"
else
  alterparam code = 1
  reset
  tran 20p 12n
  let half = v(vdd)[0] / 2
  meas tran low_rbl_1 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=1
  meas tran low_rblb_1 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=1
  meas tran low_rbl_2 find v(xcol.xcol1.rbl) when v(sae)=$&half rise=2
  meas tran low_rblb_2 find v(xcol.xcol1.rblb) when v(sae)=$&half rise=2
  let dv_code1 = 1000 * min(low_rbl_1 - low_rblb_1, low_rblb_2 - low_rbl_2)
  echo "dv_code1_mv = $&dv_code1"
  meas tran low_got_1 find v(rdata_q) at=10.8n
  meas tran low_got_2 find v(rdata_q) at=11.9n
  let errors = $trim_errors + (low_got_1 lt half) + (low_got_2 gt half)
  echo "read_errors = $&errors"
end
.endc
.end
