SWDR 16x16 model check: two reads of the whole macro, every rdata bit toggling on both edges, then idle

.include macro_fixture.spice

* CLOCK
* Two cycles of 200 MHz at 45 % duty, rising at 1 ns and 6 ns, then the clock stops low.
vclk sclk 0 pwl(0 0 0.95n 0 1.05n {vdd} 3.2n {vdd} 3.3n 0 5.95n 0 6.05n {vdd} 8.2n {vdd} 8.3n 0)
xclk sclk 0 0 vstim vstim clk sky130_fd_sc_hd__clkbuf_4

* PINS
* Cycle 1 reads word 3, cycle 2 reads word 12, so every address bit changes. The write port idles.
vre sre 0 {vdd}
xre sre 0 0 vstim vstim re sky130_fd_sc_hd__buf_2
vwe swe 0 0
xwe swe 0 0 vstim vstim we sky130_fd_sc_hd__buf_2
vraddr0 sraddr0 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
xraddr0 sraddr0 0 0 vstim vstim raddr0 sky130_fd_sc_hd__buf_2
vraddr1 sraddr1 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
xraddr1 sraddr1 0 0 vstim vstim raddr1 sky130_fd_sc_hd__buf_2
vraddr2 sraddr2 0 pwl(0 0 3.5n 0 3.6n {vdd})
xraddr2 sraddr2 0 0 vstim vstim raddr2 sky130_fd_sc_hd__buf_2
vraddr3 sraddr3 0 pwl(0 0 3.5n 0 3.6n {vdd})
xraddr3 sraddr3 0 0 vstim vstim raddr3 sky130_fd_sc_hd__buf_2
vwaddr swaddr 0 0
xwaddr0 swaddr 0 0 vstim vstim waddr0 sky130_fd_sc_hd__buf_2
xwaddr1 swaddr 0 0 vstim vstim waddr1 sky130_fd_sc_hd__buf_2
xwaddr2 swaddr 0 0 vstim vstim waddr2 sky130_fd_sc_hd__buf_2
xwaddr3 swaddr 0 0 vstim vstim waddr3 sky130_fd_sc_hd__buf_2
vwdata swdata 0 0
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

* STORED WORDS AND SENSE LATCHES
* Word 3 holds 0 and word 12 holds 1 in every column, and each latch starts at 1, so every bit falls in cycle 1
* and rises in cycle 2.
.ic v(xdut.xarray.xcol0.xcell3.a)=0
.ic v(xdut.xarray.xcol0.xcell12.a)={vdd}
.ic v(xdut.q0)={vdd}
.ic v(xdut.xarray.xcol1.xcell3.a)=0
.ic v(xdut.xarray.xcol1.xcell12.a)={vdd}
.ic v(xdut.q1)={vdd}
.ic v(xdut.xarray.xcol2.xcell3.a)=0
.ic v(xdut.xarray.xcol2.xcell12.a)={vdd}
.ic v(xdut.q2)={vdd}
.ic v(xdut.xarray.xcol3.xcell3.a)=0
.ic v(xdut.xarray.xcol3.xcell12.a)={vdd}
.ic v(xdut.q3)={vdd}
.ic v(xdut.xarray.xcol4.xcell3.a)=0
.ic v(xdut.xarray.xcol4.xcell12.a)={vdd}
.ic v(xdut.q4)={vdd}
.ic v(xdut.xarray.xcol5.xcell3.a)=0
.ic v(xdut.xarray.xcol5.xcell12.a)={vdd}
.ic v(xdut.q5)={vdd}
.ic v(xdut.xarray.xcol6.xcell3.a)=0
.ic v(xdut.xarray.xcol6.xcell12.a)={vdd}
.ic v(xdut.q6)={vdd}
.ic v(xdut.xarray.xcol7.xcell3.a)=0
.ic v(xdut.xarray.xcol7.xcell12.a)={vdd}
.ic v(xdut.q7)={vdd}
.ic v(xdut.xarray.xcol8.xcell3.a)=0
.ic v(xdut.xarray.xcol8.xcell12.a)={vdd}
.ic v(xdut.q8)={vdd}
.ic v(xdut.xarray.xcol9.xcell3.a)=0
.ic v(xdut.xarray.xcol9.xcell12.a)={vdd}
.ic v(xdut.q9)={vdd}
.ic v(xdut.xarray.xcol10.xcell3.a)=0
.ic v(xdut.xarray.xcol10.xcell12.a)={vdd}
.ic v(xdut.q10)={vdd}
.ic v(xdut.xarray.xcol11.xcell3.a)=0
.ic v(xdut.xarray.xcol11.xcell12.a)={vdd}
.ic v(xdut.q11)={vdd}
.ic v(xdut.xarray.xcol12.xcell3.a)=0
.ic v(xdut.xarray.xcol12.xcell12.a)={vdd}
.ic v(xdut.q12)={vdd}
.ic v(xdut.xarray.xcol13.xcell3.a)=0
.ic v(xdut.xarray.xcol13.xcell12.a)={vdd}
.ic v(xdut.q13)={vdd}
.ic v(xdut.xarray.xcol14.xcell3.a)=0
.ic v(xdut.xarray.xcol14.xcell12.a)={vdd}
.ic v(xdut.q14)={vdd}
.ic v(xdut.xarray.xcol15.xcell3.a)=0
.ic v(xdut.xarray.xcol15.xcell12.a)={vdd}
.ic v(xdut.q15)={vdd}

.save i(vdd) i(vddwz) vdd clk rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15

.control
tran 50p 14n
rusage totiter traniter tranpoints time trantime

* IDLE CURRENT
* Both supplies of the macro, 4.7 ns after the last clock fall.
meas tran idle_vdd avg i(vdd) from=13n to=14n
meas tran idle_vddwz avg i(vddwz) from=13n to=14n
let idle = -1e6 * (idle_vdd + idle_vddwz)
echo "idle_current_ua = $&idle"
set wr_singlescale
set wr_vecnames
wrdata model_read.txt vdd clk rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
.endc

.end
