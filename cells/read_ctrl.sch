v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DELAY PAST THE FLOPS} 0 -400 0 0 0.3 0.3 {}
T {READ DONE LATCH} 1800 -400 0 0 0.3 0.3 {}
T {READ PULSE} 2400 -400 0 0 0.3 0.3 {}
T {PRECHARGE RELEASE, AFTER THE WZ REPLICA AND HELD PAST THE SENSE} 3000 -400 0 0 0.3 0.3 {}
T {The precharge is released only once wz_ok is high. wz_ok comes from a replica of a column's WZ fall, started from ck
like the write pulse in every cycle and held low by pch_b, so WZ of a written 1 has settled before the bitlines float
at every corner. rd_go trails ck by four long stages. The done latch clears only from rd_reset, one stage after rd_go falls, so the pulse cannot restart late in the cycle.} 0 -560 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=re_q}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=sae}
C {opin.sym} -200 -100 0 0 {name=p4 lab=pch_b}
C {opin.sym} -200 -60 0 0 {name=p5 lab=rp}
C {iopin.sym} -200 -20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p7 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p8 lab=wzr}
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
C {lab_pin.sym} 4020 230 0 0 {name=l179 lab=n6}
C {lab_pin.sym} 4020 200 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=M46 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l181 lab=pch}
C {lab_pin.sym} 3980 400 0 0 {name=l182 lab=rp_late}
C {lab_pin.sym} 4020 430 0 0 {name=l183 lab=n6}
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
T {WZ REPLICA} 5200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=M47 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds the precharge on until the replica WZ is low} 4240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 -230 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 4180 -200 0 0 {name=l302 lab=wz_ok}
C {lab_pin.sym} 4220 -170 0 0 {name=l303 lab=pch}
C {lab_pin.sym} 4220 -200 0 0 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=M48 W=6.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {in series with M45 and M46, twice M45} 4240 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 370 0 0 {name=l305 lab=n6}
C {lab_pin.sym} 4180 400 0 0 {name=l306 lab=wz_ok}
C {lab_pin.sym} 4220 430 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 4220 400 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -200 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of the write pulse NAND} 5240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 5220 -230 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 5180 -200 0 0 {name=l310 lab=ck}
C {lab_pin.sym} 5220 -170 0 0 {name=l311 lab=wr_b}
C {lab_pin.sym} 5220 -200 0 0 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -200 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 5380 -200 0 0 {name=l314 lab=wr_late}
C {lab_pin.sym} 5420 -170 0 0 {name=l315 lab=wr_b}
C {lab_pin.sym} 5420 -200 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -200 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {held off, in place of the we_q input} 5640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 5620 -230 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 5580 -200 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 5620 -170 0 0 {name=l319 lab=wr_b}
C {lab_pin.sym} 5620 -200 0 0 {name=l320 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 200 0 0 {name=M63 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series, as in write_ctrl} 5240 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 5220 170 0 0 {name=l321 lab=wr_b}
C {lab_pin.sym} 5180 200 0 0 {name=l322 lab=ck}
C {lab_pin.sym} 5220 230 0 0 {name=l323 lab=r1}
C {lab_pin.sym} 5220 200 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5400 200 0 0 {name=M64 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 170 0 0 {name=l325 lab=r1}
C {lab_pin.sym} 5380 200 0 0 {name=l326 lab=wr_late}
C {lab_pin.sym} 5420 230 0 0 {name=l327 lab=r2}
C {lab_pin.sym} 5420 200 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5600 200 0 0 {name=M65 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 170 0 0 {name=l329 lab=r2}
C {lab_pin.sym} 5580 200 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 5620 230 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 5620 200 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -200 0 0 {name=M66 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half the write pulse driver} 5840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 5820 -230 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 5780 -200 0 0 {name=l334 lab=wr_b}
C {lab_pin.sym} 5820 -170 0 0 {name=l335 lab=wr}
C {lab_pin.sym} 5820 -200 0 0 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5800 200 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 170 0 0 {name=l337 lab=wr}
C {lab_pin.sym} 5780 200 0 0 {name=l338 lab=wr_b}
C {lab_pin.sym} 5820 230 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 5820 200 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -200 0 0 {name=M68 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {gate load: half a predecoder's enables} 6040 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 6020 -230 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 5980 -200 0 0 {name=l342 lab=wr}
C {lab_pin.sym} 6020 -170 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 6020 -200 0 0 {name=l344 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6000 200 0 0 {name=M69 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 170 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 5980 200 0 0 {name=l346 lab=wr}
C {lab_pin.sym} 6020 230 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 6020 200 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -200 0 0 {name=M70 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of the WZ enable NOR} 6440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 6420 -230 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 6380 -200 0 0 {name=l350 lab=wr}
C {lab_pin.sym} 6420 -170 0 0 {name=l351 lab=r3}
C {lab_pin.sym} 6420 -200 0 0 {name=l352 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -200 0 0 {name=M71 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pch_b holds the replica low through the window} 6640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 6620 -230 0 0 {name=l353 lab=r3}
C {lab_pin.sym} 6580 -200 0 0 {name=l354 lab=pch_b}
C {lab_pin.sym} 6620 -170 0 0 {name=l355 lab=r5}
C {lab_pin.sym} 6620 -200 0 0 {name=l356 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -500 0 0 {name=M99 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {on: in place of the write's pch_far and we_q pair} 6640 -550 0 0 0.15 0.15 {}
C {lab_pin.sym} 6620 -530 0 0 {name=l357 lab=r5}
C {lab_pin.sym} 6580 -500 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 6620 -470 0 0 {name=l359 lab=wr_en_b}
C {lab_pin.sym} 6620 -500 0 0 {name=l360 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -500 0 0 {name=M100 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 -530 0 0 {name=l361 lab=r5}
C {lab_pin.sym} 6780 -500 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 6820 -470 0 0 {name=l363 lab=wr_en_b}
C {lab_pin.sym} 6820 -500 0 0 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6600 500 0 0 {name=M101 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {off, as drain load} 6640 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 6620 470 0 0 {name=l365 lab=wr_en_b}
C {lab_pin.sym} 6580 500 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 6620 530 0 0 {name=l367 lab=r6}
C {lab_pin.sym} 6620 500 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6800 500 0 0 {name=M102 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 470 0 0 {name=l369 lab=r6}
C {lab_pin.sym} 6780 500 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 6820 530 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 6820 500 0 0 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6400 200 0 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 170 0 0 {name=l373 lab=wr_en_b}
C {lab_pin.sym} 6380 200 0 0 {name=l374 lab=wr}
C {lab_pin.sym} 6420 230 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 6420 200 0 0 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6600 200 0 0 {name=M73 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 170 0 0 {name=l377 lab=wr_en_b}
C {lab_pin.sym} 6580 200 0 0 {name=l378 lab=pch_b}
C {lab_pin.sym} 6620 230 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 6620 200 0 0 {name=l380 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -200 0 0 {name=M74 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {gate load: the rest of a quarter enable driver} 6840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 6820 -230 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 6780 -200 0 0 {name=l382 lab=wr_en_b}
C {lab_pin.sym} 6820 -170 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 6820 -200 0 0 {name=l384 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6800 200 0 0 {name=M75 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 170 0 0 {name=l385 lab=vss}
C {lab_pin.sym} 6780 200 0 0 {name=l386 lab=wr_en_b}
C {lab_pin.sym} 6820 230 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 6820 200 0 0 {name=l388 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -200 0 0 {name=M76 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {a quarter of the WZ enable driver} 7240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 7220 -230 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 7180 -200 0 0 {name=l390 lab=wr_en_b}
C {lab_pin.sym} 7220 -170 0 0 {name=l391 lab=wr_en}
C {lab_pin.sym} 7220 -200 0 0 {name=l392 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7200 200 0 0 {name=M77 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 170 0 0 {name=l393 lab=wr_en}
C {lab_pin.sym} 7180 200 0 0 {name=l394 lab=wr_en_b}
C {lab_pin.sym} 7220 230 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 7220 200 0 0 {name=l396 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7400 -200 0 0 {name=M78 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {gate load: three WZ drivers and a quarter of the wz_en wire} 7440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 7420 -230 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 7380 -200 0 0 {name=l398 lab=wr_en}
C {lab_pin.sym} 7420 -170 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 7420 -200 0 0 {name=l400 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7400 200 0 0 {name=M79 W=3.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7420 170 0 0 {name=l401 lab=vss}
C {lab_pin.sym} 7380 200 0 0 {name=l402 lab=wr_en}
C {lab_pin.sym} 7420 230 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 7420 200 0 0 {name=l404 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -200 0 0 {name=M80 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of wz_driver, data held at 1} 7840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 7820 -230 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 7780 -200 0 0 {name=l406 lab=vdd}
C {lab_pin.sym} 7820 -170 0 0 {name=l407 lab=wr_pull_b}
C {lab_pin.sym} 7820 -200 0 0 {name=l408 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -200 0 0 {name=M81 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 -230 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 7980 -200 0 0 {name=l410 lab=wr_en}
C {lab_pin.sym} 8020 -170 0 0 {name=l411 lab=wr_pull_b}
C {lab_pin.sym} 8020 -200 0 0 {name=l412 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7800 200 0 0 {name=M82 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 170 0 0 {name=l413 lab=wr_pull_b}
C {lab_pin.sym} 7780 200 0 0 {name=l414 lab=vdd}
C {lab_pin.sym} 7820 230 0 0 {name=l415 lab=r4}
C {lab_pin.sym} 7820 200 0 0 {name=l416 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 200 0 0 {name=M83 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 170 0 0 {name=l417 lab=r4}
C {lab_pin.sym} 7980 200 0 0 {name=l418 lab=wr_en}
C {lab_pin.sym} 8020 230 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 8020 200 0 0 {name=l420 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8200 -200 0 0 {name=M84 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8220 -230 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} 8180 -200 0 0 {name=l422 lab=wr_pull_b}
C {lab_pin.sym} 8220 -170 0 0 {name=l423 lab=wr_pull}
C {lab_pin.sym} 8220 -200 0 0 {name=l424 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8200 200 0 0 {name=M85 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8220 170 0 0 {name=l425 lab=wr_pull}
C {lab_pin.sym} 8180 200 0 0 {name=l426 lab=wr_pull_b}
C {lab_pin.sym} 8220 230 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 8220 200 0 0 {name=l428 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8400 -200 0 0 {name=M86 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {replica WZ restore} 8440 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 8420 -230 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 8380 -200 0 0 {name=l430 lab=wr_pull}
C {lab_pin.sym} 8420 -170 0 0 {name=l431 lab=wzr}
C {lab_pin.sym} 8420 -200 0 0 {name=l432 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8400 200 0 0 {name=M87 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica WZ pull-down, as in wz_driver} 8440 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 8420 170 0 0 {name=l433 lab=wzr}
C {lab_pin.sym} 8380 200 0 0 {name=l434 lab=wr_pull}
C {lab_pin.sym} 8420 230 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 8420 200 0 0 {name=l436 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8600 200 0 0 {name=M88 W=20.16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {off: the junctions of sixteen cells' N4 on WZ} 8640 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 8620 170 0 0 {name=l437 lab=wzr}
C {lab_pin.sym} 8580 200 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 8620 230 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 8620 200 0 0 {name=l440 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8800 -200 0 0 {name=M89 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {switches near half supply; the release stages after it cover the rest of the fall} 8840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 8820 -230 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 8780 -200 0 0 {name=l442 lab=wzr}
C {lab_pin.sym} 8820 -170 0 0 {name=l443 lab=wr_low}
C {lab_pin.sym} 8820 -200 0 0 {name=l444 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8800 200 0 0 {name=M90 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 170 0 0 {name=l445 lab=wr_low}
C {lab_pin.sym} 8780 200 0 0 {name=l446 lab=wzr}
C {lab_pin.sym} 8820 230 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 8820 200 0 0 {name=l448 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 9000 -200 0 0 {name=M95 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 -230 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} 8980 -200 0 0 {name=l450 lab=wr_low}
C {lab_pin.sym} 9020 -170 0 0 {name=l451 lab=wr_high}
C {lab_pin.sym} 9020 -200 0 0 {name=l452 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 9000 200 0 0 {name=M96 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 170 0 0 {name=l453 lab=wr_high}
C {lab_pin.sym} 8980 200 0 0 {name=l454 lab=wr_low}
C {lab_pin.sym} 9020 230 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 9020 200 0 0 {name=l456 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 9200 -200 0 0 {name=M97 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives M47 and M48} 9240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 9220 -230 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 9180 -200 0 0 {name=l458 lab=wr_high}
C {lab_pin.sym} 9220 -170 0 0 {name=l459 lab=wz_ok}
C {lab_pin.sym} 9220 -200 0 0 {name=l460 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 9200 200 0 0 {name=M98 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9220 170 0 0 {name=l461 lab=wz_ok}
C {lab_pin.sym} 9180 200 0 0 {name=l462 lab=wr_high}
C {lab_pin.sym} 9220 230 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 9220 200 0 0 {name=l464 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=M91 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long: copy of write_ctrl's ck_late delay} 4840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 4820 -230 0 0 {name=l465 lab=vdd}
C {lab_pin.sym} 4780 -200 0 0 {name=l466 lab=ck}
C {lab_pin.sym} 4820 -170 0 0 {name=l467 lab=wr_d1}
C {lab_pin.sym} 4820 -200 0 0 {name=l468 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=M92 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 170 0 0 {name=l469 lab=wr_d1}
C {lab_pin.sym} 4780 200 0 0 {name=l470 lab=ck}
C {lab_pin.sym} 4820 230 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 4820 200 0 0 {name=l472 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -200 0 0 {name=M93 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 0 {name=l473 lab=vdd}
C {lab_pin.sym} 4980 -200 0 0 {name=l474 lab=wr_d1}
C {lab_pin.sym} 5020 -170 0 0 {name=l475 lab=wr_late}
C {lab_pin.sym} 5020 -200 0 0 {name=l476 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5000 200 0 0 {name=M94 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 170 0 0 {name=l477 lab=wr_late}
C {lab_pin.sym} 4980 200 0 0 {name=l478 lab=wr_d1}
C {lab_pin.sym} 5020 230 0 0 {name=l479 lab=vss}
C {lab_pin.sym} 5020 200 0 0 {name=l480 lab=vss}
