v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rbl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rblb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sae}
C {opin.sym} -300 120 0 0 {name=p4 lab=q}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {STRONGARM LATCH} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch pull-up, matched pair} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=outa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch pull-up, matched pair} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=outa}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=outb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset, restores fully before the next strobe} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=sae}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=outa}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=sae}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=outb}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset of the input pair drains, no memory between reads} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=sae}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=xa}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=sae}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch pull-down, matched pair} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=outa}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=xa}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch pull-down, matched pair} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=outb}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=outa}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=xb}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {input, wide for gain at a low current} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=xa}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=rbl}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M2 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {input, matched to M1} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=rblb}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M11 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, weak so that the pair stays saturated near vdd} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=sae}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {OUTPUT INVERTERS} 0 480 0 0 0.3 0.3 {}
T {The latch outputs drive equal inverters and never the SR latch itself, because a held latch loads its two inputs unequally and shows as hysteresis.} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {set, high when outa falls} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=outa}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=set}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=set}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=outa}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset, matched to M20} 240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=outb}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=reset}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 0 {name=l57 lab=reset}
C {lab_pin.sym} 180 900 0 0 {name=l58 lab=outb}
C {lab_pin.sym} 220 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l60 lab=vss}
T {SR LATCH} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M12 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two in series} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 20 1230 0 0 {name=l63 lab=pq}
C {lab_pin.sym} 20 1200 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M13 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two in series} 240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1170 0 0 {name=l65 lab=pq}
C {lab_pin.sym} 180 1200 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 220 1230 0 0 {name=l67 lab=q}
C {lab_pin.sym} 220 1200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l69 lab=q}
C {lab_pin.sym} -20 1500 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 20 1530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1470 0 0 {name=l73 lab=q}
C {lab_pin.sym} 180 1500 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 220 1530 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M16 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two in series} 440 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l78 lab=set}
C {lab_pin.sym} 420 1230 0 0 {name=l79 lab=pqb}
C {lab_pin.sym} 420 1200 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M17 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two in series} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 0 {name=l81 lab=pqb}
C {lab_pin.sym} 580 1200 0 0 {name=l82 lab=q}
C {lab_pin.sym} 620 1230 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 620 1200 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 440 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1470 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 380 1500 0 0 {name=l86 lab=set}
C {lab_pin.sym} 420 1530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 580 1500 0 0 {name=l90 lab=q}
C {lab_pin.sym} 620 1530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l92 lab=vss}
