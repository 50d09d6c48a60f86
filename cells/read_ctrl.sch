v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DELAY PAST THE FLOPS AND THE WZ FALL} 0 -400 0 0 0.3 0.3 {}
T {READ DONE LATCH} 1800 -400 0 0 0.3 0.3 {}
T {READ PULSE} 2400 -400 0 0 0.3 0.3 {}
T {PRECHARGE RELEASE, HELD PAST THE SENSE} 3000 -400 0 0 0.3 0.3 {}
T {rd_go trails the write path's ck_late by two more long stages, so that WZ of a written 1 is low before pch_b rises.
The done latch clears only from rd_reset, one stage after rd_go falls, so the pulse cannot restart late in the cycle.} 0 -560 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=re_q}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=sae}
C {opin.sym} -200 -100 0 0 {name=p4 lab=pch_b}
C {opin.sym} -200 -60 0 0 {name=p5 lab=rp}
C {iopin.sym} -200 -20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long: delay} 40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=d1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=d2}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=d3}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=d3}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M15 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=d3}
C {lab_pin.sym} 1420 -170 0 0 {name=l59 lab=rd_go}
C {lab_pin.sym} 1420 -200 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=rd_go}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=d3}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l66 lab=rd_go}
C {lab_pin.sym} 1620 -170 0 0 {name=l67 lab=rd_reset}
C {lab_pin.sym} 1620 -200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l69 lab=rd_reset}
C {lab_pin.sym} 1580 200 0 0 {name=l70 lab=rd_go}
C {lab_pin.sym} 1620 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l74 lab=rd_reset}
C {lab_pin.sym} 1820 -170 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 1820 -200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l77 lab=n1}
C {lab_pin.sym} 1780 -400 0 0 {name=l78 lab=done_b}
C {lab_pin.sym} 1820 -370 0 0 {name=l79 lab=done}
C {lab_pin.sym} 1820 -400 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l81 lab=done}
C {lab_pin.sym} 1780 200 0 0 {name=l82 lab=rd_reset}
C {lab_pin.sym} 1820 230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l85 lab=done}
C {lab_pin.sym} 1780 400 0 0 {name=l86 lab=done_b}
C {lab_pin.sym} 1820 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l90 lab=sae}
C {lab_pin.sym} 2020 -170 0 0 {name=l91 lab=n2}
C {lab_pin.sym} 2020 -200 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l93 lab=n2}
C {lab_pin.sym} 1980 -400 0 0 {name=l94 lab=done}
C {lab_pin.sym} 2020 -370 0 0 {name=l95 lab=done_b}
C {lab_pin.sym} 2020 -400 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l97 lab=done_b}
C {lab_pin.sym} 1980 200 0 0 {name=l98 lab=sae}
C {lab_pin.sym} 2020 230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l101 lab=done_b}
C {lab_pin.sym} 1980 400 0 0 {name=l102 lab=done}
C {lab_pin.sym} 2020 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l106 lab=rd_go}
C {lab_pin.sym} 2420 -170 0 0 {name=l107 lab=rp_b}
C {lab_pin.sym} 2420 -200 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l110 lab=re_q}
C {lab_pin.sym} 2620 -170 0 0 {name=l111 lab=rp_b}
C {lab_pin.sym} 2620 -200 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2780 -200 0 0 {name=l114 lab=done_b}
C {lab_pin.sym} 2820 -170 0 0 {name=l115 lab=rp_b}
C {lab_pin.sym} 2820 -200 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M30 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 2440 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 170 0 0 {name=l117 lab=rp_b}
C {lab_pin.sym} 2380 200 0 0 {name=l118 lab=done_b}
C {lab_pin.sym} 2420 230 0 0 {name=l119 lab=n3}
C {lab_pin.sym} 2420 200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M31 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l121 lab=n3}
C {lab_pin.sym} 2580 200 0 0 {name=l122 lab=rd_go}
C {lab_pin.sym} 2620 230 0 0 {name=l123 lab=n4}
C {lab_pin.sym} 2620 200 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M32 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l125 lab=n4}
C {lab_pin.sym} 2780 200 0 0 {name=l126 lab=re_q}
C {lab_pin.sym} 2820 230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M33 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four predecoder enables, the replica and the precharge gate} 3040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -230 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2980 -200 0 0 {name=l130 lab=rp_b}
C {lab_pin.sym} 3020 -170 0 0 {name=l131 lab=rp}
C {lab_pin.sym} 3020 -200 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M34 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l133 lab=rp}
C {lab_pin.sym} 2980 200 0 0 {name=l134 lab=rp_b}
C {lab_pin.sym} 3020 230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3020 200 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=M35 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long: hold precharge off past the sense} 3240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -230 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 3180 -200 0 0 {name=l138 lab=rp}
C {lab_pin.sym} 3220 -170 0 0 {name=l139 lab=e1}
C {lab_pin.sym} 3220 -200 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=M36 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l141 lab=e1}
C {lab_pin.sym} 3180 200 0 0 {name=l142 lab=rp}
C {lab_pin.sym} 3220 230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3220 200 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=M37 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3380 -200 0 0 {name=l146 lab=e1}
C {lab_pin.sym} 3420 -170 0 0 {name=l147 lab=e2}
C {lab_pin.sym} 3420 -200 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M38 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=l149 lab=e2}
C {lab_pin.sym} 3380 200 0 0 {name=l150 lab=e1}
C {lab_pin.sym} 3420 230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 3420 200 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=M39 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 3580 -200 0 0 {name=l154 lab=e2}
C {lab_pin.sym} 3620 -170 0 0 {name=l155 lab=e3}
C {lab_pin.sym} 3620 -200 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=M40 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l157 lab=e3}
C {lab_pin.sym} 3580 200 0 0 {name=l158 lab=e2}
C {lab_pin.sym} 3620 230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3620 200 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -200 0 0 {name=M41 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 3780 -200 0 0 {name=l162 lab=e3}
C {lab_pin.sym} 3820 -170 0 0 {name=l163 lab=rp_late}
C {lab_pin.sym} 3820 -200 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=M42 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l165 lab=rp_late}
C {lab_pin.sym} 3780 200 0 0 {name=l166 lab=e3}
C {lab_pin.sym} 3820 230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 3820 200 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=M43 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two in series} 4040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 4020 -230 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 3980 -200 0 0 {name=l170 lab=rp}
C {lab_pin.sym} 4020 -170 0 0 {name=l171 lab=n5}
C {lab_pin.sym} 4020 -200 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=M44 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 0 {name=l173 lab=n5}
C {lab_pin.sym} 3980 -400 0 0 {name=l174 lab=rp_late}
C {lab_pin.sym} 4020 -370 0 0 {name=l175 lab=pch}
C {lab_pin.sym} 4020 -400 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M45 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 0 {name=l177 lab=pch}
C {lab_pin.sym} 3980 200 0 0 {name=l178 lab=rp}
C {lab_pin.sym} 4020 230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 4020 200 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=M46 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l181 lab=pch}
C {lab_pin.sym} 3980 400 0 0 {name=l182 lab=rp_late}
C {lab_pin.sym} 4020 430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 4020 400 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -200 0 0 {name=M51 W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {48 precharge gates, the replica's and 80 um of wire} 4640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 4620 -230 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 4580 -200 0 0 {name=l202 lab=pch}
C {lab_pin.sym} 4620 -170 0 0 {name=l203 lab=pch_b}
C {lab_pin.sym} 4620 -200 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 200 0 0 {name=M52 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 170 0 0 {name=l205 lab=pch_b}
C {lab_pin.sym} 4580 200 0 0 {name=l206 lab=pch}
C {lab_pin.sym} 4620 230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 4620 200 0 0 {name=l208 lab=vss}
