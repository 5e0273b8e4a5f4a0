v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vrefp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vrefn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=taph dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=tapm dir=out}
B 5 97.5 17.5 102.5 22.5 {name=tapl dir=out}
L 4 0 40 0 60 {}
T {vss} 5 24 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {vrefp} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {vrefn} -75 -6 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {taph} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {tapm} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {tapl} 75 14 0 1 0.2 0.2 {}
T {@symname} -60 80 0 0 0.25 0.25 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
