v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DELAY PAST THE FLOPS} 0 -400 0 0 0.3 0.3 {}
T {WRITE PULSE} 1000 -400 0 0 0.3 0.3 {}
T {WZ ENABLE, HELD WHILE ANY WWL IS HIGH, AND IN A WRITE WHILE THE BITLINES FLOAT} 1600 -400 0 0 0.3 0.3 {}
T {The pulse starts on ck_late, two long-channel stages after ck, so that the registered address and data have
settled before the decoder sees it at every corner; it ends on ck itself.} 0 -520 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=we_q}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=wwl_any}
C {opin.sym} -200 -100 0 0 {name=p4 lab=wp}
C {opin.sym} -200 -60 0 0 {name=p5 lab=wz_en}
C {iopin.sym} -200 -20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p7 lab=vss}
C {ipin.sym} -300 20 0 0 {name=p8 lab=pch_far}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long: delay} 40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=d1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long: delay} 40 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=ck_late}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=ck_late}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 1020 -170 0 0 {name=l35 lab=wp_b}
C {lab_pin.sym} 1020 -200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=ck_late}
C {lab_pin.sym} 1220 -170 0 0 {name=l39 lab=wp_b}
C {lab_pin.sym} 1220 -200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l42 lab=we_q}
C {lab_pin.sym} 1420 -170 0 0 {name=l43 lab=wp_b}
C {lab_pin.sym} 1420 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M12 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 1040 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=wp_b}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M13 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=n1}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=ck_late}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M14 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l53 lab=n2}
C {lab_pin.sym} 1380 200 0 0 {name=l54 lab=we_q}
C {lab_pin.sym} 1420 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M15 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives four predecoder enables} 1640 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l58 lab=wp_b}
C {lab_pin.sym} 1620 -170 0 0 {name=l59 lab=wp}
C {lab_pin.sym} 1620 -200 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l61 lab=wp}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=wp_b}
C {lab_pin.sym} 1620 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {three in series} 1840 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -230 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l66 lab=wp}
C {lab_pin.sym} 1820 -170 0 0 {name=n3 lab=n3}
C {lab_pin.sym} 1820 -200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M18 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l69 lab=n3}
C {lab_pin.sym} 1980 -200 0 0 {name=l70 lab=wwl_any}
C {lab_pin.sym} 2020 -170 0 0 {name=l71 lab=n4}
C {lab_pin.sym} 2020 -200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l73 lab=wz_en_b}
C {lab_pin.sym} 1780 200 0 0 {name=l74 lab=wp}
C {lab_pin.sym} 1820 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l77 lab=wz_en_b}
C {lab_pin.sym} 1980 200 0 0 {name=l78 lab=wwl_any}
C {lab_pin.sym} 2020 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M21 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {16 WZ drivers and 80 um of wire} 2240 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -230 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2180 -200 0 0 {name=l82 lab=wz_en_b}
C {lab_pin.sym} 2220 -170 0 0 {name=l83 lab=wz_en}
C {lab_pin.sym} 2220 -200 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M22 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l85 lab=wz_en}
C {lab_pin.sym} 2180 200 0 0 {name=l86 lab=wz_en_b}
C {lab_pin.sym} 2220 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M23 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {far pch_b: in a write, no WZ restore before the precharge returns} 2040 -450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -430 0 0 {name=l89 lab=n4}
C {lab_pin.sym} 1980 -400 0 0 {name=l90 lab=pch_far}
C {lab_pin.sym} 2020 -370 0 0 {name=l91 lab=wz_en_b}
C {lab_pin.sym} 2020 -400 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l93 lab=wz_en_b}
C {lab_pin.sym} 1980 400 0 0 {name=l94 lab=pch_far}
C {lab_pin.sym} 2020 430 0 0 {name=l95 lab=n5}
C {lab_pin.sym} 2020 400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M25 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {so that a read alone never enables WZ} 2240 -450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -430 0 0 {name=l97 lab=n4}
C {lab_pin.sym} 2180 -400 0 0 {name=l98 lab=we_q}
C {lab_pin.sym} 2220 -370 0 0 {name=l99 lab=wz_en_b}
C {lab_pin.sym} 2220 -400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l101 lab=n5}
C {lab_pin.sym} 2180 600 0 0 {name=l102 lab=we_q}
C {lab_pin.sym} 2220 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l104 lab=vss}
