* Whole macro: its two supplies, the pin drivers' supply, the trim pins and the rdata loads

.include ../spice/column.spice
.include ../spice/array.spice
.include ../spice/row_wires.spice
.include ../spice/write_decoder.spice
.include ../spice/read_decoder.spice
.include ../spice/control_wires.spice
.include ../spice/replica_wires.spice
.include ../spice/swdr16x16.spice
.include ../trim/codes.spice

* SUPPLIES
* The pin drivers and the rdata loads sit on supplies of their own, so that vdd and vddwz carry the macro alone.
vdd vdd 0 {vdd}
vddwz vddwz 0 {vdd}
vstim vstim 0 {vdd}
vload vload 0 {vdd}

* MACRO
xdut clk we waddr0 waddr1 waddr2 waddr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ re raddr0 raddr1 raddr2 raddr3
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ trim0 trim1 trim2 vdd vddwz 0 swdr16x16

* TRIM PINS
.param trim_bit0={trim_code-2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4)}
vtrim0 strim0 0 {vdd*trim_bit0}
vtrim1 strim1 0 {vdd*trim_bit1}
vtrim2 strim2 0 {vdd*trim_bit2}
xtrim0 strim0 0 0 vstim vstim trim0 sky130_fd_sc_hd__buf_2
xtrim1 strim1 0 0 vstim vstim trim1 sky130_fd_sc_hd__buf_2
xtrim2 strim2 0 0 vstim vstim trim2 sky130_fd_sc_hd__buf_2

* RDATA LOADS
* Each output drives a kit flop's D and about 130 um of route.
xload0 clk rdata0 0 0 vload vload captured0 sky130_fd_sc_hd__dfxtp_1
cload0 rdata0 0 20f
xload1 clk rdata1 0 0 vload vload captured1 sky130_fd_sc_hd__dfxtp_1
cload1 rdata1 0 20f
xload2 clk rdata2 0 0 vload vload captured2 sky130_fd_sc_hd__dfxtp_1
cload2 rdata2 0 20f
xload3 clk rdata3 0 0 vload vload captured3 sky130_fd_sc_hd__dfxtp_1
cload3 rdata3 0 20f
xload4 clk rdata4 0 0 vload vload captured4 sky130_fd_sc_hd__dfxtp_1
cload4 rdata4 0 20f
xload5 clk rdata5 0 0 vload vload captured5 sky130_fd_sc_hd__dfxtp_1
cload5 rdata5 0 20f
xload6 clk rdata6 0 0 vload vload captured6 sky130_fd_sc_hd__dfxtp_1
cload6 rdata6 0 20f
xload7 clk rdata7 0 0 vload vload captured7 sky130_fd_sc_hd__dfxtp_1
cload7 rdata7 0 20f
xload8 clk rdata8 0 0 vload vload captured8 sky130_fd_sc_hd__dfxtp_1
cload8 rdata8 0 20f
xload9 clk rdata9 0 0 vload vload captured9 sky130_fd_sc_hd__dfxtp_1
cload9 rdata9 0 20f
xload10 clk rdata10 0 0 vload vload captured10 sky130_fd_sc_hd__dfxtp_1
cload10 rdata10 0 20f
xload11 clk rdata11 0 0 vload vload captured11 sky130_fd_sc_hd__dfxtp_1
cload11 rdata11 0 20f
xload12 clk rdata12 0 0 vload vload captured12 sky130_fd_sc_hd__dfxtp_1
cload12 rdata12 0 20f
xload13 clk rdata13 0 0 vload vload captured13 sky130_fd_sc_hd__dfxtp_1
cload13 rdata13 0 20f
xload14 clk rdata14 0 0 vload vload captured14 sky130_fd_sc_hd__dfxtp_1
cload14 rdata14 0 20f
xload15 clk rdata15 0 0 vload vload captured15 sky130_fd_sc_hd__dfxtp_1
cload15 rdata15 0 20f
