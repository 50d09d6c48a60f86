SWDR 16x16 row decoders: both ports stepped through every address at 200 MHz
* Write address k and read address 15-k in step k, so that both ports count through all
* sixteen rows and the 7-to-8 step changes every address bit at once.

.include ../spice/row_wires.spice
.include ../spice/write_decoder.spice
.include ../spice/read_decoder.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* The first rise is at 2 ns, then every 5 ns. Step k starts at the rise at 2+5k ns.
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
xclk_pin clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xclk clk ck vdd 0 clk_buf

* CLOCK LOAD
* The macro's other eighteen registers and the clock wire. The write and read controls' clock pins are not included.
xck_load1 0 ck ck_load1 vdd 0 dff
xck_load2 0 ck ck_load2 vdd 0 dff
xck_load3 0 ck ck_load3 vdd 0 dff
xck_load4 0 ck ck_load4 vdd 0 dff
xck_load5 0 ck ck_load5 vdd 0 dff
xck_load6 0 ck ck_load6 vdd 0 dff
xck_load7 0 ck ck_load7 vdd 0 dff
xck_load8 0 ck ck_load8 vdd 0 dff
xck_load9 0 ck ck_load9 vdd 0 dff
xck_load10 0 ck ck_load10 vdd 0 dff
xck_load11 0 ck ck_load11 vdd 0 dff
xck_load12 0 ck ck_load12 vdd 0 dff
xck_load13 0 ck ck_load13 vdd 0 dff
xck_load14 0 ck ck_load14 vdd 0 dff
xck_load15 0 ck ck_load15 vdd 0 dff
xck_load16 0 ck ck_load16 vdd 0 dff
xck_load17 0 ck ck_load17 vdd 0 dff
xck_load18 0 ck ck_load18 vdd 0 dff
cck ck 0 30f

* ADDRESS PINS
* Bit b of a binary count, changing at the clock fall before the step. The read address is its complement.
vwa0 waddr0 0 pulse(0 {vdd} 4.5n 50p 50p 4.95n 10n)
vwa1 waddr1 0 pulse(0 {vdd} 9.5n 50p 50p 9.95n 20n)
vwa2 waddr2 0 pulse(0 {vdd} 19.5n 50p 50p 19.95n 40n)
vwa3 waddr3 0 pulse(0 {vdd} 39.5n 50p 50p 39.95n 80n)
vra0 raddr0 0 pulse({vdd} 0 4.5n 50p 50p 4.95n 10n)
vra1 raddr1 0 pulse({vdd} 0 9.5n 50p 50p 9.95n 20n)
vra2 raddr2 0 pulse({vdd} 0 19.5n 50p 50p 19.95n 40n)
vra3 raddr3 0 pulse({vdd} 0 39.5n 50p 50p 39.95n 80n)

* ADDRESS REGISTERS
xwa0_pin waddr0 0 0 vdd vdd wa0_d sky130_fd_sc_hd__buf_1
xwa1_pin waddr1 0 0 vdd vdd wa1_d sky130_fd_sc_hd__buf_1
xwa2_pin waddr2 0 0 vdd vdd wa2_d sky130_fd_sc_hd__buf_1
xwa3_pin waddr3 0 0 vdd vdd wa3_d sky130_fd_sc_hd__buf_1
xra0_pin raddr0 0 0 vdd vdd ra0_d sky130_fd_sc_hd__buf_1
xra1_pin raddr1 0 0 vdd vdd ra1_d sky130_fd_sc_hd__buf_1
xra2_pin raddr2 0 0 vdd vdd ra2_d sky130_fd_sc_hd__buf_1
xra3_pin raddr3 0 0 vdd vdd ra3_d sky130_fd_sc_hd__buf_1
xwa0 wa0_d ck wa0 vdd 0 dff
xwa1 wa1_d ck wa1 vdd 0 dff
xwa2 wa2_d ck wa2 vdd 0 dff
xwa3 wa3_d ck wa3 vdd 0 dff
xra0 ra0_d ck ra0 vdd 0 dff
xra1 ra1_d ck ra1 vdd 0 dff
xra2 ra2_d ck ra2 vdd 0 dff
xra3 ra3_d ck ra3 vdd 0 dff

* PULSES
* Write pulse 0.9 to 2.4 ns and read pulse 1.0 to 1.9 ns after each rise, gated off before the
* first step and after the last, so that the first and last cycles must stay quiet.
vwp wp_src 0 pulse(0 {vdd} 2.9n 50p 50p 1.45n 5n)
vrp rp_src 0 pulse(0 {vdd} 3.0n 50p 50p 0.85n 5n)
vgate gate 0 pwl(0 0 1.5n 0 1.55n {vdd} 80n {vdd} 80.05n 0)
xwp wp_src gate 0 0 vdd vdd wp sky130_fd_sc_hd__and2_4
xrp rp_src gate 0 0 vdd vdd rp sky130_fd_sc_hd__and2_4

* DECODERS
xwdec wp wa0 wa1 wa2 wa3
+ ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl_any vdd 0 write_decoder
xrdec rp 0 ra0 ra1 ra2 ra3
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 read_decoder

* ROW LOADS
* Each row's sixteen cells as one multi-finger device at the far end: N4 (0.84/0.15) on WWL,
* N3 (0.64/0.15) on WS, N5 and N6 (0.42/0.5) on RWL. Source and drain sit at ground, so the
* channel inverts under every finger and the load is the largest that the cells can show.
xload_ws0 0 ws0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws1 0 ws1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws2 0 ws2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws3 0 ws3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws4 0 ws4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws5 0 ws5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws6 0 ws6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws7 0 ws7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws8 0 ws8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws9 0 ws9 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws10 0 ws10 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws11 0 ws11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws12 0 ws12 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws13 0 ws13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws14 0 ws14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_ws15 0 ws15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10.24 nf=16 ad=1.6 as=1.6 pd=12 ps=12
xload_wwl0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl2 0 wwl2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl3 0 wwl3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl4 0 wwl4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl5 0 wwl5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl6 0 wwl6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl7 0 wwl7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl8 0 wwl8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl9 0 wwl9 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl10 0 wwl10 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl11 0 wwl11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl12 0 wwl12 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl13 0 wwl13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl14 0 wwl14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_wwl15 0 wwl15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=16 ad=2.1 as=2.1 pd=14 ps=14
xload_rwl0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl8 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20
xload_rwl15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=13.44 nf=32 ad=2.0 as=2.0 pd=20 ps=20

* DRAWN ROW LINES
* Sixteen columns of each line, 2.2 fF a column (extracted column).
cline_ws0 ws0 0 35f
cline_ws1 ws1 0 35f
cline_ws2 ws2 0 35f
cline_ws3 ws3 0 35f
cline_ws4 ws4 0 35f
cline_ws5 ws5 0 35f
cline_ws6 ws6 0 35f
cline_ws7 ws7 0 35f
cline_ws8 ws8 0 35f
cline_ws9 ws9 0 35f
cline_ws10 ws10 0 35f
cline_ws11 ws11 0 35f
cline_ws12 ws12 0 35f
cline_ws13 ws13 0 35f
cline_ws14 ws14 0 35f
cline_ws15 ws15 0 35f
cline_wwl0 wwl0 0 35f
cline_wwl1 wwl1 0 35f
cline_wwl2 wwl2 0 35f
cline_wwl3 wwl3 0 35f
cline_wwl4 wwl4 0 35f
cline_wwl5 wwl5 0 35f
cline_wwl6 wwl6 0 35f
cline_wwl7 wwl7 0 35f
cline_wwl8 wwl8 0 35f
cline_wwl9 wwl9 0 35f
cline_wwl10 wwl10 0 35f
cline_wwl11 wwl11 0 35f
cline_wwl12 wwl12 0 35f
cline_wwl13 wwl13 0 35f
cline_wwl14 wwl14 0 35f
cline_wwl15 wwl15 0 35f
cline_rwl0 rwl0 0 35f
cline_rwl1 rwl1 0 35f
cline_rwl2 rwl2 0 35f
cline_rwl3 rwl3 0 35f
cline_rwl4 rwl4 0 35f
cline_rwl5 rwl5 0 35f
cline_rwl6 rwl6 0 35f
cline_rwl7 rwl7 0 35f
cline_rwl8 rwl8 0 35f
cline_rwl9 rwl9 0 35f
cline_rwl10 rwl10 0 35f
cline_rwl11 rwl11 0 35f
cline_rwl12 rwl12 0 35f
cline_rwl13 rwl13 0 35f
cline_rwl14 rwl14 0 35f
cline_rwl15 rwl15 0 35f

* wz_en OR input of the write control
xany_load wwl_any 0 0 0 vdd vdd any_load sky130_fd_sc_hd__or2_1


.tran 25p 87n
.save vdd clk waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wp rp wa0 wa1 wa2 wa3 ra0 ra1 ra2 ra3 ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl_any

.control
run
set wr_singlescale
set wr_vecnames
wrdata decoder.txt vdd clk waddr0 waddr1 waddr2 waddr3 raddr0 raddr1 raddr2 raddr3 wp rp wa0 wa1 wa2 wa3 ra0 ra1 ra2 ra3 ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl_any
.endc

.end
