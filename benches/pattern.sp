SWDR 16x16 pattern: every write transition in every column, 12 cycles at 200 MHz
* The checker replays the pins into a behavioural memory and holds rdata to it at every following clk rise.

.include macro_fixture.spice
.include pattern_stimulus.spice

* PRECHARGE THRESHOLD
* A diode-connected copy of a precharge PMOS (W 1, L 0.15) at 100 nA W/L, on a supply of its own. vdd less its gate
* is the corner's |Vtp|: the bitlines float once pch_b rises above vdd - |Vtp|.
vvtp vtp_supply 0 {vdd}
xvtp vtp_gate vtp_gate vtp_supply vtp_supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivtp vtp_gate 0 0.667u
bvtp vtp 0 v = v(vtp_supply) - v(vtp_gate)

.tran 50p 61.3n
.save vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
.save vtp xdut.pch_b xdut.pch_far xdut.wz_en xdut.sae xdut.xarray.wz0 xdut.xarray.wz1 xdut.xarray.wz2 xdut.xarray.wz3 xdut.xarray.wz4 xdut.xarray.wz5 xdut.xarray.wz6 xdut.xarray.wz7 xdut.xarray.wz8 xdut.xarray.wz9 xdut.xarray.wz10 xdut.xarray.wz11 xdut.xarray.wz12 xdut.xarray.wz13 xdut.xarray.wz14 xdut.xarray.wz15

.control
run
rusage totiter traniter tranpoints accept rejected time trantime
set wr_singlescale
set wr_vecnames
wrdata pattern.txt vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 vtp xdut.pch_b xdut.pch_far xdut.wz_en xdut.sae xdut.xarray.wz0 xdut.xarray.wz1 xdut.xarray.wz2 xdut.xarray.wz3 xdut.xarray.wz4 xdut.xarray.wz5 xdut.xarray.wz6 xdut.xarray.wz7 xdut.xarray.wz8 xdut.xarray.wz9 xdut.xarray.wz10 xdut.xarray.wz11 xdut.xarray.wz12 xdut.xarray.wz13 xdut.xarray.wz14 xdut.xarray.wz15
.endc

.end
