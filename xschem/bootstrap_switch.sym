v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -10 110 -10 {}
L 4 -110 120 110 120 {}
L 4 -110 -10 -110 120 {}
L 4 110 -10 110 120 {}
B 5 -132.5 7.5 -127.5 12.5 {name=vdd dir=inout}
L 4 -130 10 -110 10 {}
T {vdd} -105 4 0 0 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=vss dir=inout}
L 4 -130 30 -110 30 {}
T {vss} -105 24 0 0 0.2 0.2 {}
B 5 -132.5 47.5 -127.5 52.5 {name=phi1 dir=in}
L 4 -130 50 -110 50 {}
T {phi1} -105 44 0 0 0.2 0.2 {}
B 5 -132.5 67.5 -127.5 72.5 {name=vin dir=inout}
L 4 -130 70 -110 70 {}
T {vin} -105 64 0 0 0.2 0.2 {}
B 5 127.5 7.5 132.5 12.5 {name=b0 dir=inout}
L 4 110 10 130 10 {}
T {b0} 105 4 0 1 0.2 0.2 {}
B 5 127.5 27.5 132.5 32.5 {name=b1 dir=inout}
L 4 110 30 130 30 {}
T {b1} 105 24 0 1 0.2 0.2 {}
B 5 127.5 47.5 132.5 52.5 {name=b2 dir=inout}
L 4 110 50 130 50 {}
T {b2} 105 44 0 1 0.2 0.2 {}
B 5 127.5 67.5 132.5 72.5 {name=b3a dir=inout}
L 4 110 70 130 70 {}
T {b3a} 105 64 0 1 0.2 0.2 {}
B 5 127.5 87.5 132.5 92.5 {name=b3b dir=inout}
L 4 110 90 130 90 {}
T {b3b} 105 84 0 1 0.2 0.2 {}
T {@symname} -110 125 0 0 0.3 0.3 {}
T {@name} -110 -35 0 0 0.2 0.2 {}
