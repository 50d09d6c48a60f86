SWDR 16x16 column: 1-to-0 and 0-to-1 writes of word 5, each read back, the other words holding the opposite value

.include ../spice/column.spice

* SUPPLIES
* The drivers of the row lines and control pins sit on a supply of their own.
vdd vdd 0 {vdd}
vddwz vddwz 0 {vdd}
vstim vstim 0 {vdd}
vss vss 0 0

* STORED DATA
* Run 1 writes a 0 into word 5 over a 1, with every other word at 1. Run 2 writes a 1 over a 0, with
* every other word at 0.
.param others = 1
.param written = {1 - others}

* TIMING
* One write cycle, then one read, 5 ns apart. WS falls ahead of WWL and rises after it, and wz_en spans
* WWL, as the write control orders them. sae fires 0.6 ns after RWL rises.
vws sws 0 pwl(0 {vdd} 0.9n {vdd} 1n 0 2.9n 0 3n {vdd})
vwwl swwl 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.5n {vdd} 2.6n 0)
vwzen swzen 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.8n {vdd} 2.9n 0)
vd sd 0 {vdd * written}
vpch spch 0 pwl(0 0 5.9n 0 6n {vdd} 8n {vdd} 8.1n 0)
vrwl srwl 0 pwl(0 0 6.1n 0 6.2n {vdd} 7.2n {vdd} 7.3n 0)
vsae ssae 0 pwl(0 0 6.7n 0 6.8n {vdd} 8.1n {vdd} 8.2n 0)
xws sws vss vss vstim vstim ws5 sky130_fd_sc_hd__buf_4
xwwl swwl vss vss vstim vstim wwl5 sky130_fd_sc_hd__buf_4
xwzen swzen vss vss vstim vstim wz_en sky130_fd_sc_hd__buf_4
xd sd vss vss vstim vstim d sky130_fd_sc_hd__buf_2
xpch spch vss vss vstim vstim pch_b sky130_fd_sc_hd__buf_4
xrwl srwl vss vss vstim vstim rwl5 sky130_fd_sc_hd__buf_4
xsae ssae vss vss vstim vstim sae sky130_fd_sc_hd__buf_4

* COLUMN
xcol vss vss vss vss vss rwl5 vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss wwl5 vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd ws5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ d wz_en pch_b sae q wz vdd vddwz vss column

* LOADS
* The fifteen other columns on each row line and control line, and a flop on q.
xrwl_load vss rwl5 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.5
xwwl_load vss wwl5 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15
xws_load vss ws5 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15
xpch_load vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=39.6 l=0.15
xsae_load_n vss sae vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3
xsae_load_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=51 l=0.15
xq_load q vss vss vdd vdd q_load sky130_fd_sc_hd__inv_2

.ic v(xcol.xcell0.a)={vdd * others} v(xcol.xcell0.b)={vdd * written}
.ic v(xcol.xcell1.a)={vdd * others} v(xcol.xcell1.b)={vdd * written}
.ic v(xcol.xcell2.a)={vdd * others} v(xcol.xcell2.b)={vdd * written}
.ic v(xcol.xcell3.a)={vdd * others} v(xcol.xcell3.b)={vdd * written}
.ic v(xcol.xcell4.a)={vdd * others} v(xcol.xcell4.b)={vdd * written}
.ic v(xcol.xcell5.a)={vdd * others} v(xcol.xcell5.b)={vdd * written}
.ic v(xcol.xcell6.a)={vdd * others} v(xcol.xcell6.b)={vdd * written}
.ic v(xcol.xcell7.a)={vdd * others} v(xcol.xcell7.b)={vdd * written}
.ic v(xcol.xcell8.a)={vdd * others} v(xcol.xcell8.b)={vdd * written}
.ic v(xcol.xcell9.a)={vdd * others} v(xcol.xcell9.b)={vdd * written}
.ic v(xcol.xcell10.a)={vdd * others} v(xcol.xcell10.b)={vdd * written}
.ic v(xcol.xcell11.a)={vdd * others} v(xcol.xcell11.b)={vdd * written}
.ic v(xcol.xcell12.a)={vdd * others} v(xcol.xcell12.b)={vdd * written}
.ic v(xcol.xcell13.a)={vdd * others} v(xcol.xcell13.b)={vdd * written}
.ic v(xcol.xcell14.a)={vdd * others} v(xcol.xcell14.b)={vdd * written}
.ic v(xcol.xcell15.a)={vdd * others} v(xcol.xcell15.b)={vdd * written}

.save v(vdd) v(q) v(xcol.xcell5.a) v(xcol.xcell4.a) v(xcol.xcell6.a)

* MEASUREMENTS
* After each run: word 5 holds the written value, its neighbours their own, and q shows word 5.
.control
tran 10p 9.5n
let half = v(vdd)[0] / 2
meas tran one_a5 find v(xcol.xcell5.a) at=5n
meas tran one_a4 find v(xcol.xcell4.a) at=9.4n
meas tran one_a6 find v(xcol.xcell6.a) at=9.4n
meas tran one_q find v(q) at=9.4n
let errors_one = (one_a5 gt half) + (one_a4 lt half) + (one_a6 lt half) + (one_q gt half)
set run_one = $&errors_one
alterparam others = 0
reset
tran 10p 9.5n
let half = v(vdd)[0] / 2
meas tran two_a5 find v(xcol.xcell5.a) at=5n
meas tran two_a4 find v(xcol.xcell4.a) at=9.4n
meas tran two_a6 find v(xcol.xcell6.a) at=9.4n
meas tran two_q find v(q) at=9.4n
let errors = $run_one + (two_a5 lt half) + (two_a4 gt half) + (two_a6 gt half) + (two_q lt half)
echo "errors = $&errors"
.endc
.end
