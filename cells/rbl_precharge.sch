v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=rbl}
C {iopin.sym} -400 -50 0 0 {name=p2 lab=rblb}
C {ipin.sym} -400 0 0 0 {name=p3 lab=pch_b}
C {iopin.sym} -400 50 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restores a full bitline swing within the precharge phase} 0 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pch_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=rbl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches MP1} 200 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pch_b}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=rblb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equalize, removes the residual offset that MP1 and MP2 leave} 400 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=rbl}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pch_b}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=rblb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
