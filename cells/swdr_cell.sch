v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=rbl}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=rblb}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=wz}
C {ipin.sym} -400 -50 0 0 {name=p4 lab=rwl}
C {ipin.sym} -400 0 0 0 {name=p5 lab=wwl}
C {ipin.sym} -400 50 0 0 {name=p6 lab=ws}
C {iopin.sym} -400 100 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {narrow and long so that Inv-A trips below the level N4 lifts B to at fs} 0 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the write trip point, wider than about 2 um stops helping} 200 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, N4 overpowers it for a written 1} 400 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, sets B's read disturb with N3} 600 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail ratio about 5 against N6, holds B low in a read} 800 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ws}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN4 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {write lever, sized for the 0 write at fs with N4's mismatch} 1000 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=wwl}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=wz}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long for low mismatch and a slow bitline} 1200 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=rbl}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=rwl}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=a}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches N5} 1400 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=rblb}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=rwl}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
