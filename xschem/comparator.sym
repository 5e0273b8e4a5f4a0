v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=strobe dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=refp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=refn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} 5 44 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {strobe} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {refp} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {refn} -75 34 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {out} 75 -46 0 1 0.2 0.2 {}
T {@symname} -60 100 0 0 0.25 0.25 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
