v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist replica_cell"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rwl dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=rblr dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {rwl} -55 -26 0 0 0.2 0.2 {}
T {rblr} 55 -26 0 1 0.2 0.2 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
T {vss} 55 14 0 1 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 0 -60 0 0 0.2 0.2 {}
