v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=a0}
C {ipin.sym} -800 -200 0 0 {name=p2 lab=a1}
C {ipin.sym} -800 -100 0 0 {name=p3 lab=en}
C {opin.sym} -600 -300 0 0 {name=p4 lab=p0}
C {opin.sym} -600 -200 0 0 {name=p5 lab=p1}
C {opin.sym} -600 -100 0 0 {name=p6 lab=p2}
C {opin.sym} -600 0 0 0 {name=p7 lab=p3}
C {iopin.sym} -600 100 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p9 lab=vss}
T {COMPLEMENTS} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two NAND3 inputs of load} 40 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=a0}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=a0b}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=a0b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=a0}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two NAND3 inputs of load} 240 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=a1b}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=a1b}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
T {LINE 0} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable pull-up, ends the pulse} 40 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=n0}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable at the output, since it comes last} 40 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=n0}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=s0a}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M7 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {address pull-up, static during the pulse} 240 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=a1b}
C {lab_pin.sym} 220 430 0 0 {name=l27 lab=n0}
C {lab_pin.sym} 220 400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M8 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 240 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 0 {name=l29 lab=s0a}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=a1b}
C {lab_pin.sym} 220 630 0 0 {name=l31 lab=s0b}
C {lab_pin.sym} 220 600 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M9 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {address pull-up, static during the pulse} 440 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=a0b}
C {lab_pin.sym} 420 430 0 0 {name=l35 lab=n0}
C {lab_pin.sym} 420 400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M10 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 440 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=s0b}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=a0b}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M11 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four row NANDs and the predecode wire} 640 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=n0}
C {lab_pin.sym} 620 430 0 0 {name=l43 lab=p0}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M12 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ends the pulse} 640 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=p0}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=n0}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vss}
T {LINE 1} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M13 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable pull-up, ends the pulse} 40 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=en}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=n1}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M14 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable at the output} 40 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l53 lab=n1}
C {lab_pin.sym} -20 1100 0 0 {name=l54 lab=en}
C {lab_pin.sym} 20 1130 0 0 {name=l55 lab=s1a}
C {lab_pin.sym} 20 1100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M15 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {address pull-up, static during the pulse} 240 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l58 lab=a1b}
C {lab_pin.sym} 220 930 0 0 {name=l59 lab=n1}
C {lab_pin.sym} 220 900 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M16 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 240 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1070 0 0 {name=l61 lab=s1a}
C {lab_pin.sym} 180 1100 0 0 {name=l62 lab=a1b}
C {lab_pin.sym} 220 1130 0 0 {name=l63 lab=s1b}
C {lab_pin.sym} 220 1100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M17 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {address pull-up, static during the pulse} 440 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l66 lab=a0}
C {lab_pin.sym} 420 930 0 0 {name=l67 lab=n1}
C {lab_pin.sym} 420 900 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M18 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 440 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1070 0 0 {name=l69 lab=s1b}
C {lab_pin.sym} 380 1100 0 0 {name=l70 lab=a0}
C {lab_pin.sym} 420 1130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M19 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four row NANDs and the predecode wire} 640 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l74 lab=n1}
C {lab_pin.sym} 620 930 0 0 {name=l75 lab=p1}
C {lab_pin.sym} 620 900 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=M20 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ends the pulse} 640 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 0 {name=l77 lab=p1}
C {lab_pin.sym} 580 1100 0 0 {name=l78 lab=n1}
C {lab_pin.sym} 620 1130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l80 lab=vss}
T {LINE 2} 0 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M21 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable pull-up, ends the pulse} 40 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l82 lab=en}
C {lab_pin.sym} 20 1430 0 0 {name=l83 lab=n2}
C {lab_pin.sym} 20 1400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M22 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable at the output} 40 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l85 lab=n2}
C {lab_pin.sym} -20 1600 0 0 {name=l86 lab=en}
C {lab_pin.sym} 20 1630 0 0 {name=l87 lab=s2a}
C {lab_pin.sym} 20 1600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M23 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {address pull-up, static during the pulse} 240 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 180 1400 0 0 {name=l90 lab=a1}
C {lab_pin.sym} 220 1430 0 0 {name=l91 lab=n2}
C {lab_pin.sym} 220 1400 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=M24 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 240 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1570 0 0 {name=l93 lab=s2a}
C {lab_pin.sym} 180 1600 0 0 {name=l94 lab=a1}
C {lab_pin.sym} 220 1630 0 0 {name=l95 lab=s2b}
C {lab_pin.sym} 220 1600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M25 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {address pull-up, static during the pulse} 440 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l98 lab=a0b}
C {lab_pin.sym} 420 1430 0 0 {name=l99 lab=n2}
C {lab_pin.sym} 420 1400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M26 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 440 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l101 lab=s2b}
C {lab_pin.sym} 380 1600 0 0 {name=l102 lab=a0b}
C {lab_pin.sym} 420 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M27 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four row NANDs and the predecode wire} 640 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1370 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 580 1400 0 0 {name=l106 lab=n2}
C {lab_pin.sym} 620 1430 0 0 {name=l107 lab=p2}
C {lab_pin.sym} 620 1400 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M28 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ends the pulse} 640 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1570 0 0 {name=l109 lab=p2}
C {lab_pin.sym} 580 1600 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 620 1630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l112 lab=vss}
T {LINE 3} 0 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M29 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable pull-up, ends the pulse} 40 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1870 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l114 lab=en}
C {lab_pin.sym} 20 1930 0 0 {name=l115 lab=n3}
C {lab_pin.sym} 20 1900 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M30 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable at the output} 40 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 0 {name=l117 lab=n3}
C {lab_pin.sym} -20 2100 0 0 {name=l118 lab=en}
C {lab_pin.sym} 20 2130 0 0 {name=l119 lab=s3a}
C {lab_pin.sym} 20 2100 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=M31 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {address pull-up, static during the pulse} 240 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1870 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 180 1900 0 0 {name=l122 lab=a1}
C {lab_pin.sym} 220 1930 0 0 {name=l123 lab=n3}
C {lab_pin.sym} 220 1900 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=M32 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 240 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2070 0 0 {name=l125 lab=s3a}
C {lab_pin.sym} 180 2100 0 0 {name=l126 lab=a1}
C {lab_pin.sym} 220 2130 0 0 {name=l127 lab=s3b}
C {lab_pin.sym} 220 2100 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=M33 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {address pull-up, static during the pulse} 440 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1870 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 380 1900 0 0 {name=l130 lab=a0}
C {lab_pin.sym} 420 1930 0 0 {name=l131 lab=n3}
C {lab_pin.sym} 420 1900 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M34 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series} 440 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2070 0 0 {name=l133 lab=s3b}
C {lab_pin.sym} 380 2100 0 0 {name=l134 lab=a0}
C {lab_pin.sym} 420 2130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 420 2100 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=M35 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four row NANDs and the predecode wire} 640 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1870 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 580 1900 0 0 {name=l138 lab=n3}
C {lab_pin.sym} 620 1930 0 0 {name=l139 lab=p3}
C {lab_pin.sym} 620 1900 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=M36 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ends the pulse} 640 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 0 {name=l141 lab=p3}
C {lab_pin.sym} 580 2100 0 0 {name=l142 lab=n3}
C {lab_pin.sym} 620 2130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l144 lab=vss}
