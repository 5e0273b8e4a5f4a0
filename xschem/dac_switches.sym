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
L 4 -110 360 110 360 {}
L 4 -110 -10 -110 360 {}
L 4 110 -10 110 360 {}
B 5 -132.5 7.5 -127.5 12.5 {name=vdd dir=inout}
L 4 -130 10 -110 10 {}
T {vdd} -105 4 0 0 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=vss dir=inout}
L 4 -130 30 -110 30 {}
T {vss} -105 24 0 0 0.2 0.2 {}
B 5 -132.5 47.5 -127.5 52.5 {name=phi1e dir=in}
L 4 -130 50 -110 50 {}
T {phi1e} -105 44 0 0 0.2 0.2 {}
B 5 -132.5 67.5 -127.5 72.5 {name=phi2 dir=in}
L 4 -130 70 -110 70 {}
T {phi2} -105 64 0 0 0.2 0.2 {}
B 5 -132.5 87.5 -127.5 92.5 {name=dacp0 dir=in}
L 4 -130 90 -110 90 {}
T {dacp0} -105 84 0 0 0.2 0.2 {}
B 5 -132.5 107.5 -127.5 112.5 {name=dacp1 dir=in}
L 4 -130 110 -110 110 {}
T {dacp1} -105 104 0 0 0.2 0.2 {}
B 5 -132.5 127.5 -127.5 132.5 {name=dacp2 dir=in}
L 4 -130 130 -110 130 {}
T {dacp2} -105 124 0 0 0.2 0.2 {}
B 5 -132.5 147.5 -127.5 152.5 {name=dacn0 dir=in}
L 4 -130 150 -110 150 {}
T {dacn0} -105 144 0 0 0.2 0.2 {}
B 5 -132.5 167.5 -127.5 172.5 {name=dacn1 dir=in}
L 4 -130 170 -110 170 {}
T {dacn1} -105 164 0 0 0.2 0.2 {}
B 5 -132.5 187.5 -127.5 192.5 {name=dacn2 dir=in}
L 4 -130 190 -110 190 {}
T {dacn2} -105 184 0 0 0.2 0.2 {}
B 5 -132.5 207.5 -127.5 212.5 {name=vrefp dir=inout}
L 4 -130 210 -110 210 {}
T {vrefp} -105 204 0 0 0.2 0.2 {}
B 5 -132.5 227.5 -127.5 232.5 {name=vrefn dir=inout}
L 4 -130 230 -110 230 {}
T {vrefn} -105 224 0 0 0.2 0.2 {}
B 5 -132.5 247.5 -127.5 252.5 {name=vcm dir=inout}
L 4 -130 250 -110 250 {}
T {vcm} -105 244 0 0 0.2 0.2 {}
B 5 -132.5 267.5 -127.5 272.5 {name=vcmi dir=inout}
L 4 -130 270 -110 270 {}
T {vcmi} -105 264 0 0 0.2 0.2 {}
B 5 127.5 7.5 132.5 12.5 {name=sp0 dir=inout}
L 4 110 10 130 10 {}
T {sp0} 105 4 0 1 0.2 0.2 {}
B 5 127.5 27.5 132.5 32.5 {name=sp1 dir=inout}
L 4 110 30 130 30 {}
T {sp1} 105 24 0 1 0.2 0.2 {}
B 5 127.5 47.5 132.5 52.5 {name=sp2 dir=inout}
L 4 110 50 130 50 {}
T {sp2} 105 44 0 1 0.2 0.2 {}
B 5 127.5 67.5 132.5 72.5 {name=sp3a dir=inout}
L 4 110 70 130 70 {}
T {sp3a} 105 64 0 1 0.2 0.2 {}
B 5 127.5 87.5 132.5 92.5 {name=sp3b dir=inout}
L 4 110 90 130 90 {}
T {sp3b} 105 84 0 1 0.2 0.2 {}
B 5 127.5 107.5 132.5 112.5 {name=sn0 dir=inout}
L 4 110 110 130 110 {}
T {sn0} 105 104 0 1 0.2 0.2 {}
B 5 127.5 127.5 132.5 132.5 {name=sn1 dir=inout}
L 4 110 130 130 130 {}
T {sn1} 105 124 0 1 0.2 0.2 {}
B 5 127.5 147.5 132.5 152.5 {name=sn2 dir=inout}
L 4 110 150 130 150 {}
T {sn2} 105 144 0 1 0.2 0.2 {}
B 5 127.5 167.5 132.5 172.5 {name=sn3a dir=inout}
L 4 110 170 130 170 {}
T {sn3a} 105 164 0 1 0.2 0.2 {}
B 5 127.5 187.5 132.5 192.5 {name=sn3b dir=inout}
L 4 110 190 130 190 {}
T {sn3b} 105 184 0 1 0.2 0.2 {}
B 5 127.5 207.5 132.5 212.5 {name=xp dir=inout}
L 4 110 210 130 210 {}
T {xp} 105 204 0 1 0.2 0.2 {}
B 5 127.5 227.5 132.5 232.5 {name=xn dir=inout}
L 4 110 230 130 230 {}
T {xn} 105 224 0 1 0.2 0.2 {}
B 5 127.5 247.5 132.5 252.5 {name=fp dir=inout}
L 4 110 250 130 250 {}
T {fp} 105 244 0 1 0.2 0.2 {}
B 5 127.5 267.5 132.5 272.5 {name=fn dir=inout}
L 4 110 270 130 270 {}
T {fn} 105 264 0 1 0.2 0.2 {}
B 5 127.5 287.5 132.5 292.5 {name=outp dir=inout}
L 4 110 290 130 290 {}
T {outp} 105 284 0 1 0.2 0.2 {}
B 5 127.5 307.5 132.5 312.5 {name=outn dir=inout}
L 4 110 310 130 310 {}
T {outn} 105 304 0 1 0.2 0.2 {}
B 5 127.5 327.5 132.5 332.5 {name=strobe dir=out}
L 4 110 330 130 330 {}
T {strobe} 105 324 0 1 0.2 0.2 {}
T {@symname} -110 365 0 0 0.3 0.3 {}
T {@name} -110 -35 0 0 0.2 0.2 {}
