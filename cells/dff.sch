v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -400 0 0 0 {name=p2 lab=ck}
C {opin.sym} -200 -100 0 0 {name=p3 lab=q}
C {iopin.sym} -200 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p5 lab=vss}
T {LOCAL CLOCK} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {small: the only load on the ck pin} 40 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four gates of load} 240 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=ckd}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=ckd}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
T {MASTER} 400 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {input gate, open while ck is low} 440 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=d}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=ckd}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=m}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 440 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=d}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=m}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the slave through its gate} 640 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=m}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=mb}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the PMOS} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=m}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper, minimum} 840 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 820 -70 0 0 {name=l35 lab=mup}
C {lab_pin.sym} 820 -100 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper, on while ck is high} 840 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 0 {name=l37 lab=m}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=ckd}
C {lab_pin.sym} 820 130 0 0 {name=l39 lab=mdn}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper, on while ck is high} 1040 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -130 0 0 {name=l41 lab=mup}
C {lab_pin.sym} 980 -100 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 1020 -70 0 0 {name=l43 lab=m}
C {lab_pin.sym} 1020 -100 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper, minimum} 1040 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l45 lab=mdn}
C {lab_pin.sym} 980 100 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 1020 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l48 lab=vss}
T {SLAVE} 1200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M14 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {on the clock-to-output path} 1240 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l49 lab=mb}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 1220 -70 0 0 {name=l51 lab=s}
C {lab_pin.sym} 1220 -100 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M13 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {on the clock-to-output path} 1240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=ckd}
C {lab_pin.sym} 1220 130 0 0 {name=l55 lab=s}
C {lab_pin.sym} 1220 100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M15 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {output: predecoder inputs and wire} 1440 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -130 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l58 lab=s}
C {lab_pin.sym} 1420 -70 0 0 {name=l59 lab=q}
C {lab_pin.sym} 1420 -100 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M16 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the PMOS} 1440 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 70 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1380 100 0 0 {name=l62 lab=s}
C {lab_pin.sym} 1420 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper, minimum} 1640 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -130 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 -100 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1620 -70 0 0 {name=l67 lab=sup}
C {lab_pin.sym} 1620 -100 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper, on while ck is low} 1640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 70 0 0 {name=l69 lab=s}
C {lab_pin.sym} 1580 100 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 1620 130 0 0 {name=l71 lab=sdn}
C {lab_pin.sym} 1620 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper, on while ck is low} 1840 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -130 0 0 {name=l73 lab=sup}
C {lab_pin.sym} 1780 -100 0 0 {name=l74 lab=ckd}
C {lab_pin.sym} 1820 -70 0 0 {name=l75 lab=s}
C {lab_pin.sym} 1820 -100 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper, minimum} 1840 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 70 0 0 {name=l77 lab=sdn}
C {lab_pin.sym} 1780 100 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1820 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l80 lab=vss}
