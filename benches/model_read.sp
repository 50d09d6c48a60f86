SWDR 16x16 model check: two reads of the whole macro after its writes, every rdata bit toggling on both edges, then idle

.include macro_fixture.spice

* CLOCK
* Three cycles of 200 MHz at 45 % duty, rising at 1, 6 and 11 ns, then the clock stops low.
vclk sclk 0 pwl(0 0 0.95n 0 1.05n {vdd} 3.2n {vdd} 3.3n 0 5.95n 0 6.05n {vdd} 8.2n {vdd} 8.3n 0
+ 10.95n 0 11.05n {vdd} 13.2n {vdd} 13.3n 0)
xclk sclk 0 0 vstim vstim clk sky130_fd_sc_hd__clkbuf_4

* PINS
* Cycle 1 writes 0 to word 3. Cycle 2 writes 1 to word 12 and reads word 3, cycle 3 reads word 12, so every
* address bit changes between the two reads.
vwe swe 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0)
xwe swe 0 0 vstim vstim we sky130_fd_sc_hd__buf_2
vre sre 0 pwl(0 0 3.5n 0 3.6n {vdd})
xre sre 0 0 vstim vstim re sky130_fd_sc_hd__buf_2
vaddr3 saddr3 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0 8.5n 0 8.6n {vdd})
vaddr12 saddr12 0 pwl(0 0 3.5n 0 3.6n {vdd} 8.5n {vdd} 8.6n 0)
xwaddr0 saddr3 0 0 vstim vstim waddr0 sky130_fd_sc_hd__buf_2
xwaddr1 saddr3 0 0 vstim vstim waddr1 sky130_fd_sc_hd__buf_2
xwaddr2 saddr12 0 0 vstim vstim waddr2 sky130_fd_sc_hd__buf_2
xwaddr3 saddr12 0 0 vstim vstim waddr3 sky130_fd_sc_hd__buf_2
xraddr0 saddr12 0 0 vstim vstim raddr0 sky130_fd_sc_hd__buf_2
xraddr1 saddr12 0 0 vstim vstim raddr1 sky130_fd_sc_hd__buf_2
xraddr2 saddr3 0 0 vstim vstim raddr2 sky130_fd_sc_hd__buf_2
xraddr3 saddr3 0 0 vstim vstim raddr3 sky130_fd_sc_hd__buf_2
vwdata swdata 0 pwl(0 0 3.5n 0 3.6n {vdd})
xwdata0 swdata 0 0 vstim vstim wdata0 sky130_fd_sc_hd__buf_2
xwdata1 swdata 0 0 vstim vstim wdata1 sky130_fd_sc_hd__buf_2
xwdata2 swdata 0 0 vstim vstim wdata2 sky130_fd_sc_hd__buf_2
xwdata3 swdata 0 0 vstim vstim wdata3 sky130_fd_sc_hd__buf_2
xwdata4 swdata 0 0 vstim vstim wdata4 sky130_fd_sc_hd__buf_2
xwdata5 swdata 0 0 vstim vstim wdata5 sky130_fd_sc_hd__buf_2
xwdata6 swdata 0 0 vstim vstim wdata6 sky130_fd_sc_hd__buf_2
xwdata7 swdata 0 0 vstim vstim wdata7 sky130_fd_sc_hd__buf_2
xwdata8 swdata 0 0 vstim vstim wdata8 sky130_fd_sc_hd__buf_2
xwdata9 swdata 0 0 vstim vstim wdata9 sky130_fd_sc_hd__buf_2
xwdata10 swdata 0 0 vstim vstim wdata10 sky130_fd_sc_hd__buf_2
xwdata11 swdata 0 0 vstim vstim wdata11 sky130_fd_sc_hd__buf_2
xwdata12 swdata 0 0 vstim vstim wdata12 sky130_fd_sc_hd__buf_2
xwdata13 swdata 0 0 vstim vstim wdata13 sky130_fd_sc_hd__buf_2
xwdata14 swdata 0 0 vstim vstim wdata14 sky130_fd_sc_hd__buf_2
xwdata15 swdata 0 0 vstim vstim wdata15 sky130_fd_sc_hd__buf_2

* SENSE LATCHES
* Each latch starts at 1, so every bit falls on the read of word 3 and rises on the read of word 12.
.ic v(xdut.q0)={vdd} v(xdut.q1)={vdd} v(xdut.q2)={vdd} v(xdut.q3)={vdd}
.ic v(xdut.q4)={vdd} v(xdut.q5)={vdd} v(xdut.q6)={vdd} v(xdut.q7)={vdd}
.ic v(xdut.q8)={vdd} v(xdut.q9)={vdd} v(xdut.q10)={vdd} v(xdut.q11)={vdd}
.ic v(xdut.q12)={vdd} v(xdut.q13)={vdd} v(xdut.q14)={vdd} v(xdut.q15)={vdd}

.save i(vdd) i(vddwz) vdd clk rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15

.control
tran 50p 20n
rusage totiter traniter tranpoints time trantime

* IDLE CURRENT
* Both supplies of the macro, from 5.7 ns after the last clock fall. At ss the last read returns its precharge
* about 2 ns after the fall, so an earlier window would hold that restore.
meas tran idle_vdd avg i(vdd) from=19n to=20n
meas tran idle_vddwz avg i(vddwz) from=19n to=20n
let idle = -1e6 * (idle_vdd + idle_vddwz)
echo "idle_current_ua = $&idle"
set wr_singlescale
set wr_vecnames
wrdata model_read.txt vdd clk rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
.endc

.end
