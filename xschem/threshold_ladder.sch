v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {threshold_ladder} 0 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -870 0 0 {name=p2 lab=vrefp}
C {iopin.sym} -300 -840 0 0 {name=p3 lab=vrefn}
C {opin.sym} -300 -810 0 0 {name=p4 lab=taph}
C {opin.sym} -300 -780 0 0 {name=p5 lab=tapm}
C {opin.sym} -300 -750 0 0 {name=p6 lab=tapl}
C {sg13g2_pr/rppd.sym} 100 -700 0 0 {name=R1 w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -730 0 1 {name=l7 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 100 -670 0 1 {name=l8 sig_type=std_logic lab=taph}
T {33 uA total and 1 percent matching} 60 -655 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/rppd.sym} 100 -550 0 0 {name=R2 w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -580 0 1 {name=l9 sig_type=std_logic lab=taph}
C {lab_pin.sym} 100 -520 0 1 {name=l10 sig_type=std_logic lab=tapm}
T {33 uA total and 1 percent matching} 60 -505 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=R3 w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 1 {name=l11 sig_type=std_logic lab=tapm}
C {lab_pin.sym} 100 -370 0 1 {name=l12 sig_type=std_logic lab=tapl}
T {33 uA total and 1 percent matching} 60 -355 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/rppd.sym} 100 -250 0 0 {name=R4 w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -280 0 1 {name=l13 sig_type=std_logic lab=tapl}
C {lab_pin.sym} 100 -220 0 1 {name=l14 sig_type=std_logic lab=vrefn}
T {33 uA total and 1 percent matching} 60 -205 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C1 model=cap_cmim w=39e-6 l=39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l15 sig_type=std_logic lab=taph}
C {lab_pin.sym} 400 -270 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2 pF against kickback} 360 -255 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 400 -100 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l17 sig_type=std_logic lab=taph}
C {lab_pin.sym} 400 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
T {tap wire estimate} 360 -55 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 650 -300 0 0 {name=C2 model=cap_cmim w=39e-6 l=39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -330 0 1 {name=l19 sig_type=std_logic lab=tapm}
C {lab_pin.sym} 650 -270 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2 pF against kickback} 610 -255 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 650 -100 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 650 -130 0 1 {name=l21 sig_type=std_logic lab=tapm}
C {lab_pin.sym} 650 -70 0 1 {name=l22 sig_type=std_logic lab=vss}
T {tap wire estimate} 610 -55 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=C3 model=cap_cmim w=39e-6 l=39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l23 sig_type=std_logic lab=tapl}
C {lab_pin.sym} 900 -270 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 pF against kickback} 860 -255 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l25 sig_type=std_logic lab=tapl}
C {lab_pin.sym} 900 -70 0 1 {name=l26 sig_type=std_logic lab=vss}
T {tap wire estimate} 860 -55 0 0 0.2 0.2 {layer=11}
