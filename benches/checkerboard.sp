SWDR 16x16 checkerboard: the pattern and its inverse, a read and a write every cycle, 18 cycles at 200 MHz
* The checker replays the pins into a behavioural memory and holds rdata to it at every following clk rise.

.include macro_fixture.spice
.include checkerboard_stimulus.spice

.tran 50p 91.3n
.save vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
.save xdut.pch_b xdut.xarray.wz0 xdut.xarray.wz1 xdut.xarray.wz2 xdut.xarray.wz3 xdut.xarray.wz4 xdut.xarray.wz5 xdut.xarray.wz6 xdut.xarray.wz7 xdut.xarray.wz8 xdut.xarray.wz9 xdut.xarray.wz10 xdut.xarray.wz11 xdut.xarray.wz12 xdut.xarray.wz13 xdut.xarray.wz14 xdut.xarray.wz15

* POWER
* Whole cycles from the third rise to the seventeenth, vdd and vddwz only. The measures sit in the
* control block, because a .meas line makes the batch run simulate the deck a second time.
.save vdd#branch vddwz#branch
.control
run
meas tran i_core avg vdd#branch from=11n to=81n
meas tran i_wz avg vddwz#branch from=11n to=81n
let power_mw = -(i_core + i_wz) * v(vdd)[0] * 1e3
echo "power_mw = $&power_mw"
rusage totiter traniter tranpoints accept rejected time trantime
set wr_singlescale
set wr_vecnames
wrdata checkerboard.txt vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xdut.pch_b xdut.xarray.wz0 xdut.xarray.wz1 xdut.xarray.wz2 xdut.xarray.wz3 xdut.xarray.wz4 xdut.xarray.wz5 xdut.xarray.wz6 xdut.xarray.wz7 xdut.xarray.wz8 xdut.xarray.wz9 xdut.xarray.wz10 xdut.xarray.wz11 xdut.xarray.wz12 xdut.xarray.wz13 xdut.xarray.wz14 xdut.xarray.wz15
.endc

.end
