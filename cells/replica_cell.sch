v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rwl}
C {iopin.sym} -300 40 0 0 {name=p2 lab=rblr}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {The array's cell with A tied to vdd, so that it always reads as a stored 1 through N6, N2 and N3. Its own bitline
is held at vdd.} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cell P1} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l64 lab=b}
C {lab_pin.sym} 20 30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cell N1} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l68 lab=b}
C {lab_pin.sym} 220 30 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cell P2} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l73 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cell N2} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l75 lab=b}
C {lab_pin.sym} 580 0 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cell N3, WS high} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN4 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cell N4, WWL low, WZ high} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l83 lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1020 30 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cell N5, its bitline held at vdd} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l88 lab=rwl}
C {lab_pin.sym} 1220 30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cell N6, discharges RBLR} 1440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l91 lab=rblr}
C {lab_pin.sym} 1380 0 0 0 {name=l92 lab=rwl}
C {lab_pin.sym} 1420 30 0 0 {name=l93 lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=l94 lab=vss}
