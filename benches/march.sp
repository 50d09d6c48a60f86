SWDR 16x16 March replay: the sequencer's pins from its bench on the model, 37 cycles at 200 MHz
* Make march runs this deck at ss outside CI. The checker replays the pins into a behavioural memory and holds
* rdata to it at every following clk rise.

.include macro_fixture.spice
.include march_stimulus.spice

.tran 50p 186.3n
.save vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15

.control
run
rusage totiter traniter tranpoints accept rejected time trantime
set wr_singlescale
set wr_vecnames
wrdata march.txt vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
.endc

.end
