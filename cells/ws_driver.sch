v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=selb}
C {ipin.sym} -400 0 0 0 {name=p2 lab=wwl_far}
C {opin.sym} -200 -100 0 0 {name=p3 lab=ws}
C {iopin.sym} -200 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p5 lab=vss}
T {ws = NOR(NOT selb, wwl_far), built as NAND(selb, NOT wwl_far) and an inverter so that the WS fall takes two stages.} 0 -360 0 0 0.2 0.2 {}
T {FAR-END WWL} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak, so the trip point sits low and WS waits for WWL near ground} 40 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=wwl_far}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=wwlb}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {strong against M1} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=wwlb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=wwl_far}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {NAND} 200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {starts the WS fall} 240 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=selb}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=nd}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two in series} 240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=selb}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M5 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds WS low while WWL is high} 440 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=wwlb}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=nd}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {at the output, since it switches last} 440 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=wwlb}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=mid}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
T {DRIVER} 600 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M7 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {WS return: 16 tail gates and 10 fF of wire} 640 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=ws}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {the WS fall that opens the write} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=ws}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=nd}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
