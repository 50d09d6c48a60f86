SWDR 16x16 fast: the pattern at 300 MHz
* The checker replays the pins into a behavioural memory and holds rdata to it at every following clk rise.

.include macro_fixture.spice
.include fast_stimulus.spice

.tran 50p 41.3n
.save vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
.save xdut.pch_b xdut.xarray.wz0 xdut.xarray.wz1 xdut.xarray.wz2 xdut.xarray.wz3 xdut.xarray.wz4 xdut.xarray.wz5 xdut.xarray.wz6 xdut.xarray.wz7 xdut.xarray.wz8 xdut.xarray.wz9 xdut.xarray.wz10 xdut.xarray.wz11 xdut.xarray.wz12 xdut.xarray.wz13 xdut.xarray.wz14 xdut.xarray.wz15

.control
run
rusage totiter traniter tranpoints accept rejected time trantime
set wr_singlescale
set wr_vecnames
wrdata fast.txt vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xdut.pch_b xdut.xarray.wz0 xdut.xarray.wz1 xdut.xarray.wz2 xdut.xarray.wz3 xdut.xarray.wz4 xdut.xarray.wz5 xdut.xarray.wz6 xdut.xarray.wz7 xdut.xarray.wz8 xdut.xarray.wz9 xdut.xarray.wz10 xdut.xarray.wz11 xdut.xarray.wz12 xdut.xarray.wz13 xdut.xarray.wz14 xdut.xarray.wz15
.endc

.end
