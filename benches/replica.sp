SWDR 16x16 replica timer alone: two reads at 200 MHz at each trim code, delay from the replica wordline to sae

.include ../spice/control_wires.spice
.include ../spice/replica_wires.spice

* SUPPLIES
* The pin drivers sit on a supply of their own.
vdd vdd 0 {vdd}
vstim vstim 0 {vdd}
vss vss 0 0

* TRIM PINS
.param code = 0
vtrim0 trim0_src 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_src 0 {vdd * floor(code / 4)}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k

* CLOCK
* Rises at 1 ns and 6 ns, high for 2.25 ns (45 % duty).
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.2n 5n)
xclk_pin clk_src 0 0 vstim vstim clk sky130_fd_sc_hd__clkbuf_4
xclk clk ck vdd vss clk_buf

* READ CONTROL
* re is held high, so both cycles read.
xrctl ck vdd sae pch_b rp vdd vss wzr read_ctrl
xwires sae pch_b pch_far vss wzr vss control_wires
xren pch_far sae rwl_off vdd vss read_enable

* REPLICA TIMER
xrep rp pch_far trim0 trim1 trim2 sae rep_wl_near rep_wl rblr_near rblr vdd vss replica_timer
xrep_wires rep_wl_near rep_wl rblr_near rblr rwl_off rwl_off_far vss replica_wires

* RWL DRIVERS
* Sixteen unselected drivers carry the inhibit as in the macro.
xdrive0 vdd rwl_off_far rwl0 vdd vss wl_driver
xdrive1 vdd rwl_off_far rwl1 vdd vss wl_driver
xdrive2 vdd rwl_off_far rwl2 vdd vss wl_driver
xdrive3 vdd rwl_off_far rwl3 vdd vss wl_driver
xdrive4 vdd rwl_off_far rwl4 vdd vss wl_driver
xdrive5 vdd rwl_off_far rwl5 vdd vss wl_driver
xdrive6 vdd rwl_off_far rwl6 vdd vss wl_driver
xdrive7 vdd rwl_off_far rwl7 vdd vss wl_driver
xdrive8 vdd rwl_off_far rwl8 vdd vss wl_driver
xdrive9 vdd rwl_off_far rwl9 vdd vss wl_driver
xdrive10 vdd rwl_off_far rwl10 vdd vss wl_driver
xdrive11 vdd rwl_off_far rwl11 vdd vss wl_driver
xdrive12 vdd rwl_off_far rwl12 vdd vss wl_driver
xdrive13 vdd rwl_off_far rwl13 vdd vss wl_driver
xdrive14 vdd rwl_off_far rwl14 vdd vss wl_driver
xdrive15 vdd rwl_off_far rwl15 vdd vss wl_driver

* LOADS OF THE ARRAY AND THE DECODER
* Gate loads as wide devices: sixteen sense amplifiers on sae (3.68 um of PMOS and a 1/0.3 tail each), sixteen
* precharges on pch_b (2.64 um each), the low predecoder's enable on rp (four 2 um pairs), and the 26 flops and the
* write control on ck.
xsae_load_n vss sae vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3
xsae_load_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=58.88 l=0.15
xpch_load vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=42.24 l=0.15
xrp_load_n vss rp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
xrp_load_p vdd rp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xck_load_n vss ck vss vss sky130_fd_pr__nfet_01v8 w=10.92 l=0.15
xck_load_p vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=21.84 l=0.15

* LINES OF THE ARRAY
* The drawn lines of the sixteen columns, from the extracted column: 5.1 fF a column on sae, 1.7 fF on pch_b.
csae_lines sae vss 82f
cpch_lines pch_b vss 27f

.save v(vdd) v(rep_wl) v(sae)

* MEASUREMENTS
* Each code has measures of its own names, because a failed measure keeps the value of the run before. The
* delays are kept in shell variables, because each tran starts a plot of its own.
.control
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  tran 20p 11n
  let half = v(vdd)[0] / 2
  meas tran wl_first_$c when v(rep_wl)=$&half rise=1
  meas tran wl_second_$c when v(rep_wl)=$&half rise=2
  meas tran sae_first_$c when v(sae)=$&half rise=1
  meas tran sae_second_$c when v(sae)=$&half rise=2
  let first = 1e12 * (sae_first_$c - wl_first_$c)
  let second = 1e12 * (sae_second_$c - wl_second_$c)
  set first_$c = $&first
  set second_$c = $&second
  echo "delay_ps_r1_c$c = $&first"
  echo "delay_ps_r2_c$c = $&second"
end

* ORDER
* A step counts when the delay fails to rise from one code to the next, in either read.
let errors_first = ($first_1 le $first_0) + ($first_2 le $first_1) + ($first_3 le $first_2) + ($first_4 le $first_3) + ($first_5 le $first_4) + ($first_6 le $first_5) + ($first_7 le $first_6)
let errors_second = ($second_1 le $second_0) + ($second_2 le $second_1) + ($second_3 le $second_2) + ($second_4 le $second_3) + ($second_5 le $second_4) + ($second_6 le $second_5) + ($second_7 le $second_6)
let errors = errors_first + errors_second
echo "order_errors = $&errors"
.endc
.end
