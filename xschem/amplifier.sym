v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vdd dir=inout}
T {vdd} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
T {vss} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ibias dir=inout}
T {ibias} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=fast dir=in}
T {fast} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=phi1e dir=in}
T {phi1e} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=phi2 dir=in}
T {phi2} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=inp dir=in}
T {inp} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=inn dir=in}
T {inn} -75 64 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=outp dir=out}
T {outp} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=outn dir=out}
T {outn} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vcm dir=in}
T {vcm} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vcmi dir=out}
T {vcmi} 75 -16 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
