v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -50 0 0 {name=p2 lab=wz_en}
C {opin.sym} -400 0 0 0 {name=p3 lab=wz}
C {iopin.sym} -400 50 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p5 lab=vddwz}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND pull-up} 0 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pull_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND pull-up, starts the WZ restore when wz_en falls} 200 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=wz_en}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=pull_b}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {wider for the series stack} 400 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=pull_b}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {wz_en nearest the rail, d settles first} 600 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=stack}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=wz_en}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the output stage's gates} 800 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=pull_b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=pull}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {turns the pull-down off and the restore on} 1000 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=pull}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=pull_b}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {WZ restore; one finger, as multi-finger sizes can land in weaker model bins} 1200 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vddwz}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=pull}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=wz}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vddwz}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls WZ low for a written 1 against P2 of the written cell} 1400 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=wz}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=pull}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
