SWDR 16x16 model fit: column slice, two reads back to back at each of the eight codes

.include slice_fixture.spice
.include slice_columns.spice

* SENSE AMPLIFIER LATCH
* q starts low, so that the read of a 1 gives a rising rdata at every code.
.ic v(q)=0

.save v(vdd) v(clk) v(rwl1) v(rwl2) v(sae) v(xcol.xcol1.rbl) v(xcol.xcol1.rblb) v(rdata)

* MEASUREMENTS
* Times are between 50 % crossings: clk at the pin, RWL at the far end of the row, sae, rdata.
* Every code reads twice, 5 ns apart: word 1 (a 1), then word 2 (a 0), whose read gives rdata's falling edge. The
* second read starts from whatever the first left on the replica, so a replica that does not recover shows there.
.control
set wr_singlescale
set wr_vecnames
alterparam code = 0
reset
tran 20p 11n
let half = v(vdd)[0] / 2
meas tran clk_rise when v(clk)=$&half rise=1
meas tran rwl_rise when v(rwl1)=$&half rise=1
let t_clk_wl = 1e9 * (rwl_rise - clk_rise)
echo "t_clk_wl_ns = $&t_clk_wl"
meas tran sae_rise2 when v(sae)=$&half rise=2
meas tran q_fall when v(rdata)=$&half fall=1
let t_sae_q_fall = 1e9 * (q_fall - sae_rise2)
echo "t_sae_q_fall_ns = $&t_sae_q_fall"
foreach c 0 1 2 3 4 5 6 7
  if $c gt 0
    alterparam code = $c
    reset
    tran 20p 11n
  end
  let half = v(vdd)[0] / 2
  meas tran rwl_at when v(rwl1)=$&half rise=1
  meas tran sae_at when v(sae)=$&half rise=1
  meas tran q_at when v(rdata)=$&half rise=1
  meas tran rbl_at find v(xcol.xcol1.rbl) when v(sae)=$&half rise=1
  meas tran rblb_at find v(xcol.xcol1.rblb) when v(sae)=$&half rise=1
  let t_wl_sae = 1e9 * (sae_at - rwl_at)
  let t_sae_q = 1e9 * (q_at - sae_at)
  let dv = 1000 * (rbl_at - rblb_at)
  meas tran rwl_at_2_$c when v(rwl2)=$&half rise=1
  meas tran sae_at_2_$c when v(sae)=$&half rise=2
  meas tran rbl_at_2_$c find v(xcol.xcol1.rbl) when v(sae)=$&half rise=2
  meas tran rblb_at_2_$c find v(xcol.xcol1.rblb) when v(sae)=$&half rise=2
  let t_wl_sae_2 = 1e9 * (sae_at_2_$c - rwl_at_2_$c)
  let dv_2 = 1000 * (rblb_at_2_$c - rbl_at_2_$c)
  echo "t_wl_sae_ns_$c = $&t_wl_sae"
  echo "t_sae_q_rise_ns_$c = $&t_sae_q"
  echo "dv_mv_$c = $&dv"
  echo "t_wl_sae_ns_r2_$c = $&t_wl_sae_2"
  echo "dv_mv_r2_$c = $&dv_2"
  if $c eq 1
    wrdata model_read_code1.txt v(vdd) v(clk) v(rwl1) v(sae) v(xcol.xcol1.rbl) v(xcol.xcol1.rblb) v(rdata)
  end
end
.endc

.end
