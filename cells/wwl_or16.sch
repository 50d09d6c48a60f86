v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -900 0 0 {name=p1 lab=w0}
C {ipin.sym} -800 -800 0 0 {name=p2 lab=w1}
C {ipin.sym} -800 -700 0 0 {name=p3 lab=w2}
C {ipin.sym} -800 -600 0 0 {name=p4 lab=w3}
C {ipin.sym} -800 -500 0 0 {name=p5 lab=w4}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=w5}
C {ipin.sym} -800 -300 0 0 {name=p7 lab=w6}
C {ipin.sym} -800 -200 0 0 {name=p8 lab=w7}
C {ipin.sym} -800 -100 0 0 {name=p9 lab=w8}
C {ipin.sym} -800 0 0 0 {name=p10 lab=w9}
C {ipin.sym} -800 100 0 0 {name=p11 lab=w10}
C {ipin.sym} -800 200 0 0 {name=p12 lab=w11}
C {ipin.sym} -800 300 0 0 {name=p13 lab=w12}
C {ipin.sym} -800 400 0 0 {name=p14 lab=w13}
C {ipin.sym} -800 500 0 0 {name=p15 lab=w14}
C {ipin.sym} -800 600 0 0 {name=p16 lab=w15}
C {opin.sym} -600 -900 0 0 {name=p17 lab=any}
C {iopin.sym} -600 -800 0 0 {name=p18 lab=vdd}
C {iopin.sym} -600 -700 0 0 {name=p19 lab=vss}
T {NOR4 OF ROWS 0 TO 3} 0 -260 0 0 0.3 0.3 {}
T {The NOR4s have four PMOS in series against single NMOS, so their output rises only once every input is near ground. A late edge there only delays the WZ restore, which is the safe direction.} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 40 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=w0}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=u0a}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, light on the wordline} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=g0}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=w0}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 240 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=u0a}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=w1}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=u0b}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=g0}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=w1}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M5 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 440 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=u0b}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=w2}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=u0c}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 440 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=g0}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=w2}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M7 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 640 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=u0c}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=w3}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=g0}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=g0}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=w3}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
T {NOR4 OF ROWS 4 TO 7} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 40 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=w4}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=u1a}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=g1}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=w4}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M11 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 240 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 0 {name=l41 lab=u1a}
C {lab_pin.sym} 180 400 0 0 {name=l42 lab=w5}
C {lab_pin.sym} 220 430 0 0 {name=l43 lab=u1b}
C {lab_pin.sym} 220 400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 0 {name=l45 lab=g1}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=w5}
C {lab_pin.sym} 220 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M13 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 440 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l49 lab=u1b}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=w6}
C {lab_pin.sym} 420 430 0 0 {name=l51 lab=u1c}
C {lab_pin.sym} 420 400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 440 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=g1}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=w6}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M15 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 640 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=u1c}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=w7}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=g1}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 640 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=g1}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=w7}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=vss}
T {NOR4 OF ROWS 8 TO 11} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M17 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 40 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=w8}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=u2a}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l69 lab=g2}
C {lab_pin.sym} -20 1100 0 0 {name=l70 lab=w8}
C {lab_pin.sym} 20 1130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M19 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 240 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 0 {name=l73 lab=u2a}
C {lab_pin.sym} 180 900 0 0 {name=l74 lab=w9}
C {lab_pin.sym} 220 930 0 0 {name=l75 lab=u2b}
C {lab_pin.sym} 220 900 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1070 0 0 {name=l77 lab=g2}
C {lab_pin.sym} 180 1100 0 0 {name=l78 lab=w9}
C {lab_pin.sym} 220 1130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M21 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 440 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l81 lab=u2b}
C {lab_pin.sym} 380 900 0 0 {name=l82 lab=w10}
C {lab_pin.sym} 420 930 0 0 {name=l83 lab=u2c}
C {lab_pin.sym} 420 900 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 440 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1070 0 0 {name=l85 lab=g2}
C {lab_pin.sym} 380 1100 0 0 {name=l86 lab=w10}
C {lab_pin.sym} 420 1130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M23 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 640 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l89 lab=u2c}
C {lab_pin.sym} 580 900 0 0 {name=l90 lab=w11}
C {lab_pin.sym} 620 930 0 0 {name=l91 lab=g2}
C {lab_pin.sym} 620 900 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 640 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 0 {name=l93 lab=g2}
C {lab_pin.sym} 580 1100 0 0 {name=l94 lab=w11}
C {lab_pin.sym} 620 1130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l96 lab=vss}
T {NOR4 OF ROWS 12 TO 15} 0 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M25 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 40 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l98 lab=w12}
C {lab_pin.sym} 20 1430 0 0 {name=l99 lab=u3a}
C {lab_pin.sym} 20 1400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l101 lab=g3}
C {lab_pin.sym} -20 1600 0 0 {name=l102 lab=w12}
C {lab_pin.sym} 20 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M27 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 240 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1370 0 0 {name=l105 lab=u3a}
C {lab_pin.sym} 180 1400 0 0 {name=l106 lab=w13}
C {lab_pin.sym} 220 1430 0 0 {name=l107 lab=u3b}
C {lab_pin.sym} 220 1400 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1570 0 0 {name=l109 lab=g3}
C {lab_pin.sym} 180 1600 0 0 {name=l110 lab=w13}
C {lab_pin.sym} 220 1630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M29 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 440 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1370 0 0 {name=l113 lab=u3b}
C {lab_pin.sym} 380 1400 0 0 {name=l114 lab=w14}
C {lab_pin.sym} 420 1430 0 0 {name=l115 lab=u3c}
C {lab_pin.sym} 420 1400 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 440 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l117 lab=g3}
C {lab_pin.sym} 380 1600 0 0 {name=l118 lab=w14}
C {lab_pin.sym} 420 1630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M31 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four in series} 640 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1370 0 0 {name=l121 lab=u3c}
C {lab_pin.sym} 580 1400 0 0 {name=l122 lab=w15}
C {lab_pin.sym} 620 1430 0 0 {name=l123 lab=g3}
C {lab_pin.sym} 620 1400 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 640 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1570 0 0 {name=l125 lab=g3}
C {lab_pin.sym} 580 1600 0 0 {name=l126 lab=w15}
C {lab_pin.sym} 620 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l128 lab=vss}
T {NAND4} 0 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {raises any while the write pulse still holds wz_en} 40 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1870 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l130 lab=g0}
C {lab_pin.sym} 20 1930 0 0 {name=l131 lab=any}
C {lab_pin.sym} 20 1900 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M34 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four in series} 40 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 0 {name=l133 lab=any}
C {lab_pin.sym} -20 2100 0 0 {name=l134 lab=g0}
C {lab_pin.sym} 20 2130 0 0 {name=l135 lab=t1}
C {lab_pin.sym} 20 2100 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as M33} 240 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1870 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 180 1900 0 0 {name=l138 lab=g1}
C {lab_pin.sym} 220 1930 0 0 {name=l139 lab=any}
C {lab_pin.sym} 220 1900 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=M36 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four in series} 240 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2070 0 0 {name=l141 lab=t1}
C {lab_pin.sym} 180 2100 0 0 {name=l142 lab=g1}
C {lab_pin.sym} 220 2130 0 0 {name=l143 lab=t2}
C {lab_pin.sym} 220 2100 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as M33} 440 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1870 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 380 1900 0 0 {name=l146 lab=g2}
C {lab_pin.sym} 420 1930 0 0 {name=l147 lab=any}
C {lab_pin.sym} 420 1900 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M38 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four in series} 440 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2070 0 0 {name=l149 lab=t2}
C {lab_pin.sym} 380 2100 0 0 {name=l150 lab=g2}
C {lab_pin.sym} 420 2130 0 0 {name=l151 lab=t3}
C {lab_pin.sym} 420 2100 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as M33} 640 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1870 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 580 1900 0 0 {name=l154 lab=g3}
C {lab_pin.sym} 620 1930 0 0 {name=l155 lab=any}
C {lab_pin.sym} 620 1900 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=M40 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four in series} 640 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 0 {name=l157 lab=t3}
C {lab_pin.sym} 580 2100 0 0 {name=l158 lab=g3}
C {lab_pin.sym} 620 2130 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l160 lab=vss}
