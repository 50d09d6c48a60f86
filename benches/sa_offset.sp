SWDR 16x16 sense amplifier: input offset on floating bitlines preset by the column's precharge

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vstim vstim 0 {vdd}

* PRECHARGE
* Released at 0.3 ns of every 2 ns cycle and back on at 1.6 ns, after the strobe.
vpch pch_src 0 pulse(0 {vdd} 0.3n 50p 50p 1.25n 2n)
xpch_buf pch_src vss vss vstim vstim pch_b sky130_fd_sc_hd__buf_2
xprecharge rbl rblb pch_b vdd rbl_precharge

* BITLINE PRESET
* Once the precharge lets go, a step through a coupling capacitor sets each floating bitline, about
* 40 mV below the supply with a differential that ramps up and back down over 30 cycles each way.
* The offset is taken from the bitlines themselves just before the strobe, so the coupling ratio
* and the amplifier's own input load need not be known.
.param drop = 0.18
.param span = 0.18
.param tramp = 60n
vgate gate 0 pulse(0 1 0.35n 50p 50p 1.2n 2n)
vdiff diff 0 pwl(0 {-span/2} 2n {-span/2} {2n + tramp} {span/2} {2n + 2*tramp} {-span/2})
bstep_p step_p 0 v = v(gate) * (-drop + v(diff) / 2)
bstep_n step_n 0 v = v(gate) * (-drop - v(diff) / 2)
ccouple_p step_p rbl 20f
ccouple_n step_n rblb 20f
cbitline_p rbl 0 20f
cbitline_n rblb 0 20f

* STROBE
vstrobe strobe 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xstrobe_buf strobe vss vss vstim vstim sae sky130_fd_sc_hd__buf_2

* AMPLIFIER
xsa rbl rblb sae q vdd vss sense_amp

* LOAD
xload q vss vss vdd vdd q_load sky130_fd_sc_hd__inv_2

.save v(q) v(rbl) v(rblb) v(sae) v(vdd)

* MEASUREMENTS
* The decision that turns q over is made at the last sae rise before q crosses, and the differential
* is read 30 ps before that rise.
.control
tran 20p 124n
let half = v(vdd)[0] / 2
meas tran q_up when v(q)=$&half rise=1 from=3n
meas tran q_down when v(q)=$&half fall=1 from=62n
let strobe_up = 2e-9 * floor((q_up - 0.5e-9) / 2e-9) + 0.47e-9
let strobe_down = 2e-9 * floor((q_down - 0.5e-9) / 2e-9) + 0.47e-9
meas tran rbl_up find v(rbl) at=$&strobe_up
meas tran rblb_up find v(rblb) at=$&strobe_up
meas tran rbl_down find v(rbl) at=$&strobe_down
meas tran rblb_down find v(rblb) at=$&strobe_down
let offset = 500 * (rbl_up - rblb_up + rbl_down - rblb_down)
let hysteresis = 1000 * (rbl_up - rblb_up - rbl_down + rblb_down)
let level = 1000 * (v(vdd)[0] - (rbl_up + rblb_up) / 2)
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
echo "common_drop_mv = $&level"
.endc
.end
