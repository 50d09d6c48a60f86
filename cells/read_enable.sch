v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p2 lab=pch_far}
C {ipin.sym} -400 100 0 0 {name=p3 lab=sae}
C {opin.sym} -200 0 0 0 {name=p5 lab=off}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M1 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the two 8 um inputs below} 640 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=sae}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=sae_b}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=sae_b}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=sae}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND into the inhibit of the sixteen RWL drivers, 72 um of gate. Stronger pulls RWL up before pch_far is high, weaker lets sae fire before RWL} 840 -260 0 0 0.2 0.2 {}
T {M3 4 um: light load on pch_far, whose edge sets RWL against the far precharge at high wire resistance; M4 holds off high once sae fires} 840 -230 0 0 0.2 0.2 {}
T {M5 7.5 um: off falls only once pch_far is well up, still fast enough that RWL leads sae at ff} 840 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=pch_far}
C {lab_pin.sym} 820 -70 0 0 {name=l35 lab=off}
C {lab_pin.sym} 820 -100 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M4 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=sae_b}
C {lab_pin.sym} 1020 -70 0 0 {name=l39 lab=off}
C {lab_pin.sym} 1020 -100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M5 W=7.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l41 lab=off}
C {lab_pin.sym} 780 100 0 0 {name=l42 lab=pch_far}
C {lab_pin.sym} 820 130 0 0 {name=l43 lab=stop}
C {lab_pin.sym} 820 100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M6 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l45 lab=stop}
C {lab_pin.sym} 980 100 0 0 {name=l46 lab=sae_b}
C {lab_pin.sym} 1020 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l48 lab=vss}
