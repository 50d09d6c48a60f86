v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=q}
C {opin.sym} -300 40 0 0 {name=p2 lab=rdata}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {small, to keep the load on q light} 40 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=qn}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=q}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {fanout of three into a flop and 20 fF of wire} 240 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=rdata}
C {lab_pin.sym} 220 -60 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the PMOS for equal edges} 240 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=rdata}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=qn}
C {lab_pin.sym} 220 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l16 lab=vss}
