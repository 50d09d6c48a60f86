v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=clk}
C {opin.sym} -200 -100 0 0 {name=p2 lab=ck}
C {iopin.sym} -200 0 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {fan-out of about 4 into the last stage} 40 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak PMOS of this kit, so P is 2.4 N} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {26 flop clock pins, two controls and 30 fF of wire} 240 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {P near 2.7 N, so the rising edge is not the slow one} 240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
