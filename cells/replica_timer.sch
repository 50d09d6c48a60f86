v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pch_b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=t2}
C {opin.sym} -300 200 0 0 {name=p6 lab=sae}
C {iopin.sym} -300 240 0 0 {name=p7 lab=rwl_near}
C {iopin.sym} -300 280 0 0 {name=p8 lab=rwl}
C {iopin.sym} -300 320 0 0 {name=p9 lab=rblr_near}
C {iopin.sym} -300 360 0 0 {name=p10 lab=rblr}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
T {REPLICA WORDLINE} 0 -160 0 0 0.3 0.3 {}
T {The last two stages of the wordline driver and a 16-cell load repeat the read row. The predecoder, its wire, the row NAND
and the NOR are left out, so the replica wordline leads RWL by about the delay of the detector and the sae driver.
The wordline's wire and RBLR's run between the near and far ports, in replica_wires beside this block.} 0 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MB5 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as the wordline driver} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=rp}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=y}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MB6 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two in series} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l37 lab=y}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=rp}
C {lab_pin.sym} 820 330 0 0 {name=l39 lab=ymid}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MB9 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {held until the column's precharge lets go at its far end, as the read rows are} 840 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l302 lab=pch_b}
C {lab_pin.sym} 820 -270 0 0 {name=l303 lab=y}
C {lab_pin.sym} 820 -300 0 0 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MB10 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l305 lab=ymid}
C {lab_pin.sym} 780 500 0 0 {name=l306 lab=pch_b}
C {lab_pin.sym} 820 530 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MB7 W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as the wordline driver} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=y}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=rwl_near}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MB8 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as the wordline driver} 1040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 270 0 0 {name=l45 lab=rwl_near}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=vss}
T {REPLICA CELLS} 0 440 0 0 0.3 0.3 {}
T {A full column of sixteen replica cells, all read at once, so RBLR falls sixteen times faster than a bitline and the
detector's low trip point costs little. They also load the replica wordline as sixteen cells load RWL.} 0 470 0 0 0.2 0.2 {}
C {replica_cell.sym} 200 700 0 0 {name=xcell[15:0]}
C {lab_pin.sym} 120 680 0 0 {name=l1001 lab=rwl}
C {lab_pin.sym} 280 680 0 1 {name=l1002 lab=rblr}
C {lab_pin.sym} 120 720 0 0 {name=l1003 lab=vdd}
C {lab_pin.sym} 280 720 0 1 {name=l1004 lab=vss}
T {REPLICA BITLINE} 0 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MP1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {RBLR's precharge: RBLR and the units within 20 mV 0.93 ns after pch_b falls at ss and code 7, in a 1.65 ns window} 840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1470 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l402 lab=precharge_b}
C {lab_pin.sym} 820 1530 0 0 {name=l403 lab=rblr_near}
C {lab_pin.sym} 820 1500 0 0 {name=l404 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MP2 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {releases the precharge 70 ps ahead of the replica wordline at ff} 1040 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1470 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 980 1500 0 0 {name=l406 lab=precharging}
C {lab_pin.sym} 1020 1530 0 0 {name=l407 lab=precharge_b}
C {lab_pin.sym} 1020 1500 0 0 {name=l408 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {precharge start, not timed} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 0 {name=l409 lab=precharge_b}
C {lab_pin.sym} 1180 1500 0 0 {name=l410 lab=precharging}
C {lab_pin.sym} 1220 1530 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l412 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=MQ0 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit 0's own precharge: through its switch alone a unit was left 40 mV short at ss} 1440 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1470 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 1380 1500 0 0 {name=l414 lab=precharge_b}
C {lab_pin.sym} 1420 1530 0 0 {name=l415 lab=unit0}
C {lab_pin.sym} 1420 1500 0 0 {name=l416 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MQ1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice unit 0} 1640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1470 0 0 {name=l418 lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=l419 lab=precharge_b}
C {lab_pin.sym} 1620 1530 0 0 {name=l420 lab=unit1}
C {lab_pin.sym} 1620 1500 0 0 {name=l421 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MQ2 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four times unit 0} 1840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l424 lab=precharge_b}
C {lab_pin.sym} 1820 1530 0 0 {name=l425 lab=unit2}
C {lab_pin.sym} 1820 1500 0 0 {name=l426 lab=vdd}
T {RBLR and each trim unit are precharged while rp and pch_b are both low, from the detector reset's NOR, and every unit has a
precharge of its own. The two in series that were gated by pch_b and rp left RBLR and the units up to 0.6 V short by the next read at ss.
rp releases them ahead of pch_b, because the column's precharge ends only as RWL rises and the replica must fire within a few tens
of picoseconds of RWL. pch_b holds them released until the sense has ended.} 0 1360 0 0 0.2 0.2 {}
T {TRIM LOAD} 0 1660 0 0 0.3 0.3 {}
T {Each unit is switched by a transmission gate, because an NMOS switch alone passes only part of the swing and shows a third to a half of its load.
A keeper holds an unused unit at vdd.} 0 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MT0P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {complement of t0} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l210 lab=t0}
C {lab_pin.sym} 20 1830 0 0 {name=l211 lab=t0_b}
C {lab_pin.sym} 20 1800 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MT0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 0 {name=l213 lab=t0_b}
C {lab_pin.sym} -20 2100 0 0 {name=l214 lab=t0}
C {lab_pin.sym} 20 2130 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=MS0N W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch, settles one unit well inside the detection time} 240 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2070 0 0 {name=l217 lab=rblr_near}
C {lab_pin.sym} 180 2100 0 0 {name=l218 lab=t0}
C {lab_pin.sym} 220 2130 0 0 {name=l219 lab=unit0}
C {lab_pin.sym} 220 2100 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MS0P W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {switch, carries the level near vdd} 240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1770 0 0 {name=l221 lab=rblr_near}
C {lab_pin.sym} 180 1800 0 0 {name=l222 lab=t0_b}
C {lab_pin.sym} 220 1830 0 0 {name=l223 lab=unit0}
C {lab_pin.sym} 220 1800 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MK0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper} 440 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1770 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 380 1800 0 0 {name=l226 lab=t0}
C {lab_pin.sym} 420 1830 0 0 {name=l227 lab=unit0}
C {lab_pin.sym} 420 1800 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MU0 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one unit, a gate held in inversion, 90 to 170 mV of bitline differential} 440 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2070 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 380 2100 0 0 {name=l230 lab=unit0}
C {lab_pin.sym} 420 2130 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 420 2100 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {complement of t1} 640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1770 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=l234 lab=t1}
C {lab_pin.sym} 620 1830 0 0 {name=l235 lab=t1_b}
C {lab_pin.sym} 620 1800 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 640 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 0 {name=l237 lab=t1_b}
C {lab_pin.sym} 580 2100 0 0 {name=l238 lab=t1}
C {lab_pin.sym} 620 2130 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MS1N W=5.04 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch, twice unit 0} 840 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2070 0 0 {name=l241 lab=rblr_near}
C {lab_pin.sym} 780 2100 0 0 {name=l242 lab=t1}
C {lab_pin.sym} 820 2130 0 0 {name=l243 lab=unit1}
C {lab_pin.sym} 820 2100 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MS1P W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {switch, twice unit 0} 840 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1770 0 0 {name=l245 lab=rblr_near}
C {lab_pin.sym} 780 1800 0 0 {name=l246 lab=t1_b}
C {lab_pin.sym} 820 1830 0 0 {name=l247 lab=unit1}
C {lab_pin.sym} 820 1800 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 0 {name=MK1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper} 1040 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1770 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 980 1800 0 0 {name=l250 lab=t1}
C {lab_pin.sym} 1020 1830 0 0 {name=l251 lab=unit1}
C {lab_pin.sym} 1020 1800 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=MU1 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two units} 1040 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2070 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 980 2100 0 0 {name=l254 lab=unit1}
C {lab_pin.sym} 1020 2130 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1020 2100 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {complement of t2} 1240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l258 lab=t2}
C {lab_pin.sym} 1220 1830 0 0 {name=l259 lab=t2_b}
C {lab_pin.sym} 1220 1800 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1240 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 0 {name=l261 lab=t2_b}
C {lab_pin.sym} 1180 2100 0 0 {name=l262 lab=t2}
C {lab_pin.sym} 1220 2130 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MS2N W=10.08 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch, four times unit 0} 1440 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2070 0 0 {name=l265 lab=rblr_near}
C {lab_pin.sym} 1380 2100 0 0 {name=l266 lab=t2}
C {lab_pin.sym} 1420 2130 0 0 {name=l267 lab=unit2}
C {lab_pin.sym} 1420 2100 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=MS2P W=10.08 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {switch, four times unit 0} 1440 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1770 0 0 {name=l269 lab=rblr_near}
C {lab_pin.sym} 1380 1800 0 0 {name=l270 lab=t2_b}
C {lab_pin.sym} 1420 1830 0 0 {name=l271 lab=unit2}
C {lab_pin.sym} 1420 1800 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MK2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper} 1640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1770 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l274 lab=t2}
C {lab_pin.sym} 1620 1830 0 0 {name=l275 lab=unit2}
C {lab_pin.sym} 1620 1800 0 0 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MU2 W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four units} 1640 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2070 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 1580 2100 0 0 {name=l278 lab=unit2}
C {lab_pin.sym} 1620 2130 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1620 2100 0 0 {name=l280 lab=vss}
T {DETECTOR AND SAE DRIVER} 0 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MX1 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {strong against the weak pull-down, so detect rises early in RBLR's fall; 8 um fires sae 48 ps sooner than 4 um at ss code 1} 40 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l282 lab=rblr_near}
C {lab_pin.sym} 20 2430 0 0 {name=l283 lab=detect}
C {lab_pin.sym} 20 2400 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MX2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak and long} 40 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2670 0 0 {name=l285 lab=detect}
C {lab_pin.sym} -20 2700 0 0 {name=l286 lab=rblr_near}
C {lab_pin.sym} 20 2730 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MX3 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {fan-out of five into the last stage} 240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2370 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 180 2400 0 0 {name=l290 lab=detect}
C {lab_pin.sym} 220 2430 0 0 {name=l291 lab=detect_b}
C {lab_pin.sym} 220 2400 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=MX4 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {strong, the sae rise follows this fall} 240 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2670 0 0 {name=l293 lab=detect_b}
C {lab_pin.sym} 180 2700 0 0 {name=l294 lab=detect}
C {lab_pin.sym} 220 2730 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 220 2700 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MX5 W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {16 sense amplifier tails and 15 fF of wire} 440 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2370 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l298 lab=detect_b}
C {lab_pin.sym} 420 2430 0 0 {name=l299 lab=sae}
C {lab_pin.sym} 420 2400 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=MX6 W=7.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {sae fall, not timed} 440 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2670 0 0 {name=l301 lab=sae}
C {lab_pin.sym} 380 2700 0 0 {name=l302 lab=detect_b}
C {lab_pin.sym} 420 2730 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 420 2700 0 0 {name=l304 lab=vss}
T {DETECTOR RESET AND PRECHARGE ENABLE} 800 2260 0 0 0.3 0.3 {}
T {detect is cleared while RBLR is precharged, because the weak pull-down alone left sae high into the next read at ss.} 800 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MR1 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two in series, start the precharge after the read} 840 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 780 2400 0 0 {name=l310 lab=pch_b}
C {lab_pin.sym} 820 2430 0 0 {name=l311 lab=reset_mid}
C {lab_pin.sym} 820 2400 0 0 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MR2 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two in series} 1040 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2370 0 0 {name=l313 lab=reset_mid}
C {lab_pin.sym} 980 2400 0 0 {name=l314 lab=rp}
C {lab_pin.sym} 1020 2430 0 0 {name=l315 lab=precharging}
C {lab_pin.sym} 1020 2400 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=MR3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds the precharge off while pch_b is high} 840 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2670 0 0 {name=l317 lab=precharging}
C {lab_pin.sym} 780 2700 0 0 {name=l318 lab=pch_b}
C {lab_pin.sym} 820 2730 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 820 2700 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2700 0 0 {name=MR4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {releases the precharge as rp rises} 1040 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2670 0 0 {name=l321 lab=precharging}
C {lab_pin.sym} 980 2700 0 0 {name=l322 lab=rp}
C {lab_pin.sym} 1020 2730 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1020 2700 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MR5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clears detect, off through the whole read} 1240 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2670 0 0 {name=l325 lab=detect}
C {lab_pin.sym} 1180 2700 0 0 {name=l326 lab=precharging}
C {lab_pin.sym} 1220 2730 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1220 2700 0 0 {name=l328 lab=vss}
