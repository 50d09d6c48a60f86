sense amplifier input offset at the bitline common mode

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BITLINES
* The differential ramps up and back down while sae strobes every 2 ns. The
* offset is the mean of the two switching points, and their difference is the
* hysteresis. One step of the ramp is 1.6 mV.
.param vcm = {vdd - 0.08}
.param span = 0.16
.param tramp = 200n
vdrive_p drive_p 0 pwl(0 {vcm - span/2} 2n {vcm - span/2} {2n + tramp} {vcm + span/2} {2n + 2*tramp} {vcm - span/2})
vdrive_n drive_n 0 pwl(0 {vcm + span/2} 2n {vcm + span/2} {2n + tramp} {vcm - span/2} {2n + 2*tramp} {vcm + span/2})
rsource_p drive_p rbl 2k
rsource_n drive_n rblb 2k
cbitline_p rbl 0 20f
cbitline_n rblb 0 20f

* STROBE
vstrobe strobe 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xstrobe_buf strobe vss vss vdd vdd sae sky130_fd_sc_hd__buf_2

* AMPLIFIER
xsa rbl rblb sae q vdd vss sense_amp

* LOAD
xload q vss vss vdd vdd q_load sky130_fd_sc_hd__inv_2

.save v(q) v(drive_p) v(drive_n)
.tran 10p {2*tramp + 4n}

.meas tran up_p find v(drive_p) when v(q)='vdd/2' rise=1 from=3n
.meas tran up_n find v(drive_n) when v(q)='vdd/2' rise=1 from=3n
.meas tran down_p find v(drive_p) when v(q)='vdd/2' fall=1 from={2n + tramp}
.meas tran down_n find v(drive_n) when v(q)='vdd/2' fall=1 from={2n + tramp}
.meas tran offset_mv param='500 * (up_p - up_n + down_p - down_n)'
.meas tran hysteresis_mv param='1000 * (up_p - up_n - down_p + down_n)'
.end
