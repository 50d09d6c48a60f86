SWDR 16x16 March with a read and a write of one word in each cycle of up (r0,w1), 38 cycles at 200 MHz
* Outside the specification: make march runs this deck at ss outside CI, to show what the macro does with the
* schedule that the sequencer avoids. The checker holds each such read to the word before the write (r0).

.include macro_fixture.spice
.include march_same_cycle_stimulus.spice

.tran 50p 191.3n
.save vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15

.control
run
rusage totiter traniter tranpoints accept rejected time trantime
set wr_singlescale
set wr_vecnames
wrdata march_same_cycle.txt vdd clk we re waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
.endc

.end
