v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -1120 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=fast}
C {ipin.sym} -400 -1040 0 0 {name=p5 lab=phi1e}
C {ipin.sym} -400 -1000 0 0 {name=p6 lab=phi2}
C {ipin.sym} -400 -960 0 0 {name=p7 lab=inp}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=inn}
C {opin.sym} -400 -880 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -840 0 0 {name=p10 lab=outn}
C {ipin.sym} -400 -800 0 0 {name=p11 lab=vcm}
C {opin.sym} -400 -760 0 0 {name=p12 lab=vcmi}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ibias diode 20 uA} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNL1 l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {fixed leg 10 uA at pb Vds} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNL2 l=0.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=leg}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {fast leg 30 uA} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=fast}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=leg}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {leg switch Ron small} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MP0 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {pbias diode 2.5 uA/um} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPN l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {nbias feed 80 uA, nb up in reset} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNB l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {nbias diode 80 uA} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l29 lab=ncas}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 2260 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
T {ncas feed 20 uA} 2200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNC1 l=0.8u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=ncas}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=ncas}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=nm}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
T {cascode replica density} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=MNC2 l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l37 lab=nm}
C {lab_pin.sym} 300 220 0 0 {name=l38 lab=ncas}
C {lab_pin.sym} 340 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 340 220 0 1 {name=l40 lab=vss}
T {triode drop for sink Vds} 280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=MNPC l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l41 lab=pcas}
C {lab_pin.sym} 620 220 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 660 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 660 220 0 1 {name=l44 lab=vss}
T {pcas feed 20 uA} 600 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=MPC1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 1 {name=l45 lab=pcas}
C {lab_pin.sym} 940 220 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 980 190 0 1 {name=l47 lab=pm}
C {lab_pin.sym} 980 220 0 1 {name=l48 lab=vdd}
T {cascode replica density} 920 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 220 0 0 {name=MPC2 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 250 0 1 {name=l49 lab=pm}
C {lab_pin.sym} 1260 220 0 0 {name=l50 lab=pcas}
C {lab_pin.sym} 1300 190 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1300 220 0 1 {name=l52 lab=vdd}
T {triode drop for source Vsd} 1240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MNR1 l=0.5u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l53 lab=vcmi}
C {lab_pin.sym} 1580 220 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 1620 250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 220 0 1 {name=l56 lab=vss}
T {replica sink 24x nb, 480 uA fast} 1560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPR l=0.15u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l65 lab=vcmi}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=vcmi}
C {lab_pin.sym} 20 410 0 1 {name=l67 lab=xr}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=xr}
T {pair density, low Zout on vcmi} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 440 0 0 {name=RR1 w=6e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 410 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 320 470 0 1 {name=l70 lab=xr1}
T {tail headroom drop at 480 uA} 280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 440 0 0 {name=RR2 w=6e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 410 0 1 {name=l71 lab=xr1}
C {lab_pin.sym} 640 470 0 1 {name=l72 lab=xr}
T {same drop at 120 uA} 600 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=MPS l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 470 0 1 {name=l73 lab=xr}
C {lab_pin.sym} 940 440 0 0 {name=l74 lab=fastb}
C {lab_pin.sym} 980 410 0 1 {name=l75 lab=xr1}
C {lab_pin.sym} 980 440 0 1 {name=l76 lab=vdd}
T {shorts RR2 when fast} 920 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 440 0 0 {name=CX model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1280 470 0 1 {name=l78 lab=xr}
T {bypass replica drop} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 440 0 0 {name=CV model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1600 410 0 1 {name=l79 lab=vcmi}
C {lab_pin.sym} 1600 470 0 1 {name=l80 lab=vss}
T {1 pF local decoupling} 1560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 440 0 0 {name=MPT l=0.5u w=280u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 470 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 1900 440 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1940 410 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1940 440 0 1 {name=l84 lab=vdd}
T {tail 730 uA for ss_hot crossover} 1880 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 440 0 0 {name=MP1 l=0.15u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 470 0 1 {name=l85 lab=fa}
C {lab_pin.sym} 2220 440 0 0 {name=l86 lab=inp}
C {lab_pin.sym} 2260 410 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 2260 440 0 1 {name=l88 lab=tail}
T {gm 4.6 mS at ss_hot} 2200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP2 l=0.15u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l89 lab=fb}
C {lab_pin.sym} -20 660 0 0 {name=l90 lab=inn}
C {lab_pin.sym} 20 630 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 20 660 0 1 {name=l92 lab=tail}
T {gm 4.6 mS at ss_hot} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=MN1A l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l93 lab=fa}
C {lab_pin.sym} 300 660 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 340 690 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 340 660 0 1 {name=l96 lab=vss}
T {fixed sink 320 uA} 280 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=MN2A l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l97 lab=fb}
C {lab_pin.sym} 620 660 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 660 690 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 660 660 0 1 {name=l100 lab=vss}
T {fixed sink 320 uA} 600 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=MN1B l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l101 lab=fa}
C {lab_pin.sym} 940 660 0 0 {name=l102 lab=ncm}
C {lab_pin.sym} 980 690 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 980 660 0 1 {name=l104 lab=vss}
T {CM controlled sink} 920 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=MN2B l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l105 lab=fb}
C {lab_pin.sym} 1260 660 0 0 {name=l106 lab=ncm}
C {lab_pin.sym} 1300 690 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1300 660 0 1 {name=l108 lab=vss}
T {CM controlled sink} 1240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MN3 l=0.8u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l109 lab=o1a}
C {lab_pin.sym} 1580 660 0 0 {name=l110 lab=ncas}
C {lab_pin.sym} 1620 690 0 1 {name=l111 lab=fa}
C {lab_pin.sym} 1620 660 0 1 {name=l112 lab=vss}
T {cascode gain at low Vds} 1560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 660 0 0 {name=MN4 l=0.8u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 630 0 1 {name=l113 lab=o1b}
C {lab_pin.sym} 1900 660 0 0 {name=l114 lab=ncas}
C {lab_pin.sym} 1940 690 0 1 {name=l115 lab=fb}
C {lab_pin.sym} 1940 660 0 1 {name=l116 lab=vss}
T {cascode gain at low Vds} 1880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 660 0 0 {name=MP5 l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 690 0 1 {name=l117 lab=o1a}
C {lab_pin.sym} 2220 660 0 0 {name=l118 lab=pcas}
C {lab_pin.sym} 2260 630 0 1 {name=l119 lab=ta}
C {lab_pin.sym} 2260 660 0 1 {name=l120 lab=vdd}
T {cascode 120 uA} 2200 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP6 l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l121 lab=o1b}
C {lab_pin.sym} -20 880 0 0 {name=l122 lab=pcas}
C {lab_pin.sym} 20 850 0 1 {name=l123 lab=tb}
C {lab_pin.sym} 20 880 0 1 {name=l124 lab=vdd}
T {cascode 120 uA} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 880 0 0 {name=MP3 l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 910 0 1 {name=l125 lab=ta}
C {lab_pin.sym} 300 880 0 0 {name=l126 lab=pb}
C {lab_pin.sym} 340 850 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 340 880 0 1 {name=l128 lab=vdd}
T {source 120 uA} 280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 880 0 0 {name=MP4 l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 910 0 1 {name=l129 lab=tb}
C {lab_pin.sym} 620 880 0 0 {name=l130 lab=pb}
C {lab_pin.sym} 660 850 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 660 880 0 1 {name=l132 lab=vdd}
T {source 120 uA} 600 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=TON l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l133 lab=o1a}
C {lab_pin.sym} 940 880 0 0 {name=l134 lab=phi2b}
C {lab_pin.sym} 980 910 0 1 {name=l135 lab=o1b}
C {lab_pin.sym} 980 880 0 1 {name=l136 lab=vss}
T {low Vth length for 1.08 V} 920 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 880 0 0 {name=TOP l=0.2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 910 0 1 {name=l137 lab=o1a}
C {lab_pin.sym} 1260 880 0 0 {name=l138 lab=phi2d}
C {lab_pin.sym} 1300 850 0 1 {name=l139 lab=o1b}
C {lab_pin.sym} 1300 880 0 1 {name=l140 lab=vdd}
T {low Vth length for 1.08 V} 1240 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=TSN l=0.13u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l141 lab=outp}
C {lab_pin.sym} 1580 880 0 0 {name=l142 lab=phi2b}
C {lab_pin.sym} 1620 910 0 1 {name=l143 lab=outn}
C {lab_pin.sym} 1620 880 0 1 {name=l144 lab=vss}
T {clears residue at ss 1.08 V} 1560 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 880 0 0 {name=TSP l=0.13u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 910 0 1 {name=l145 lab=outp}
C {lab_pin.sym} 1900 880 0 0 {name=l146 lab=phi2d}
C {lab_pin.sym} 1940 850 0 1 {name=l147 lab=outn}
C {lab_pin.sym} 1940 880 0 1 {name=l148 lab=vdd}
T {clears residue at ss 1.08 V} 1880 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 880 0 0 {name=MX1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 850 0 1 {name=l149 lab=cmx}
C {lab_pin.sym} 2220 880 0 0 {name=l150 lab=o1a}
C {lab_pin.sym} 2260 910 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2260 880 0 1 {name=l152 lab=vss}
T {1/32 of MN5 same finger} 2200 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MX2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l153 lab=cmx}
C {lab_pin.sym} -20 1100 0 0 {name=l154 lab=o1b}
C {lab_pin.sym} 20 1130 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l156 lab=vss}
T {1/32 of MN5 same finger} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=MXC l=0.15u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l157 lab=cmp}
C {lab_pin.sym} 300 1100 0 0 {name=l158 lab=ncas2}
C {lab_pin.sym} 340 1130 0 1 {name=l159 lab=cmx}
C {lab_pin.sym} 340 1100 0 1 {name=l160 lab=vss}
T {1/16 of MN5C} 280 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1100 0 0 {name=MPD l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1130 0 1 {name=l161 lab=cmp}
C {lab_pin.sym} 620 1100 0 0 {name=l162 lab=cmp}
C {lab_pin.sym} 660 1070 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 660 1100 0 1 {name=l164 lab=vdd}
T {1/16 of MP7, first-stage CM sense} 600 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1100 0 0 {name=MPQ l=0.3u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1130 0 1 {name=l165 lab=ncm}
C {lab_pin.sym} 940 1100 0 0 {name=l166 lab=cmp}
C {lab_pin.sym} 980 1070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 980 1100 0 1 {name=l168 lab=vdd}
T {mirror 3 to 2 sets replica 21 uA} 920 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=MND l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l169 lab=ncm}
C {lab_pin.sym} 1260 1100 0 0 {name=l170 lab=ncm}
C {lab_pin.sym} 1300 1130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1300 1100 0 1 {name=l172 lab=vss}
T {sink ratio 5} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MPC3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 1 {name=l173 lab=ncas2}
C {lab_pin.sym} 1580 1100 0 0 {name=l174 lab=pb}
C {lab_pin.sym} 1620 1070 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1620 1100 0 1 {name=l176 lab=vdd}
T {ncas2 feed 12 uA} 1560 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=MNC5 l=0.15u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 1 {name=l177 lab=ncas2}
C {lab_pin.sym} 1900 1100 0 0 {name=l178 lab=ncas2}
C {lab_pin.sym} 1940 1130 0 1 {name=l179 lab=n2m}
C {lab_pin.sym} 1940 1100 0 1 {name=l180 lab=vss}
T {MN5C current density} 1880 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1100 0 0 {name=MNC6 l=1.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1070 0 1 {name=l181 lab=n2m}
C {lab_pin.sym} 2220 1100 0 0 {name=l182 lab=ncas2}
C {lab_pin.sym} 2260 1130 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2260 1100 0 1 {name=l184 lab=vss}
T {keeps MN5 saturated at ss_cold} 2200 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MN5 l=0.25u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l185 lab=sa}
C {lab_pin.sym} -20 1320 0 0 {name=l186 lab=o1a}
C {lab_pin.sym} 20 1350 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l188 lab=vss}
T {L 0.25 sets o1 near 0.45 V} -40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=MN6 l=0.25u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 1 {name=l189 lab=sb}
C {lab_pin.sym} 300 1320 0 0 {name=l190 lab=o1b}
C {lab_pin.sym} 340 1350 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 340 1320 0 1 {name=l192 lab=vss}
T {L 0.25 sets o1 near 0.45 V} 280 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1320 0 0 {name=MN5C l=0.15u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 1 {name=l193 lab=outp}
C {lab_pin.sym} 620 1320 0 0 {name=l194 lab=ncas2}
C {lab_pin.sym} 660 1350 0 1 {name=l195 lab=sa}
C {lab_pin.sym} 660 1320 0 1 {name=l196 lab=vss}
T {cascode for second stage gain} 600 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1320 0 0 {name=MN6C l=0.15u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l197 lab=outn}
C {lab_pin.sym} 940 1320 0 0 {name=l198 lab=ncas2}
C {lab_pin.sym} 980 1350 0 1 {name=l199 lab=sb}
C {lab_pin.sym} 980 1320 0 1 {name=l200 lab=vss}
T {cascode for second stage gain} 920 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1320 0 0 {name=MP7 l=0.3u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1350 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 1260 1320 0 0 {name=l202 lab=cmc}
C {lab_pin.sym} 1300 1290 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1300 1320 0 1 {name=l204 lab=vdd}
T {load 340 uA short L for small cmc cap} 1240 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1320 0 0 {name=MP8 l=0.3u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 1 {name=l205 lab=outn}
C {lab_pin.sym} 1580 1320 0 0 {name=l206 lab=cmc}
C {lab_pin.sym} 1620 1290 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1620 1320 0 1 {name=l208 lab=vdd}
T {load 340 uA short L for small cmc cap} 1560 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1320 0 0 {name=RZA w=2e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1290 0 1 {name=l209 lab=o1a}
C {lab_pin.sym} 1920 1350 0 1 {name=l210 lab=za}
T {zero near p2 at 5 MS/s} 1880 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 1320 0 0 {name=RZB w=2e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1290 0 1 {name=l211 lab=o1b}
C {lab_pin.sym} 2240 1350 0 1 {name=l212 lab=zb}
T {zero near p2 at 5 MS/s} 2200 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=CCA model=cap_cmim w=12.9e-6 l=12.9e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l213 lab=za}
C {lab_pin.sym} 0 1570 0 1 {name=l214 lab=outp}
T {2.5 pF for 60 MHz at ss_hot} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1540 0 0 {name=CCB model=cap_cmim w=12.9e-6 l=12.9e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l215 lab=zb}
C {lab_pin.sym} 320 1570 0 1 {name=l216 lab=outn}
T {2.5 pF for 60 MHz at ss_hot} 280 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1540 0 0 {name=CSP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1510 0 1 {name=l217 lab=outp}
C {lab_pin.sym} 640 1570 0 1 {name=l218 lab=cmc}
T {sense 300 fF against cmc gate cap} 600 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1540 0 0 {name=CSN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1510 0 1 {name=l219 lab=outn}
C {lab_pin.sym} 960 1570 0 1 {name=l220 lab=cmc}
T {sense 300 fF against cmc gate cap} 920 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1540 0 0 {name=CRP model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l221 lab=ap}
C {lab_pin.sym} 1280 1570 0 1 {name=l222 lab=bp}
T {refresh 220 fF} 1240 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1540 0 0 {name=CRN model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1510 0 1 {name=l223 lab=an}
C {lab_pin.sym} 1600 1570 0 1 {name=l224 lab=bn}
T {refresh 220 fF} 1560 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1540 0 0 {name=T1PN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1510 0 1 {name=l225 lab=ap}
C {lab_pin.sym} 1900 1540 0 0 {name=l226 lab=phi2d}
C {lab_pin.sym} 1940 1570 0 1 {name=l227 lab=outp}
C {lab_pin.sym} 1940 1540 0 1 {name=l228 lab=vss}
T {mid-rail Ron at ss_cold} 1880 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1540 0 0 {name=T1PP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1570 0 1 {name=l229 lab=ap}
C {lab_pin.sym} 2220 1540 0 0 {name=l230 lab=phi2b}
C {lab_pin.sym} 2260 1510 0 1 {name=l231 lab=outp}
C {lab_pin.sym} 2260 1540 0 1 {name=l232 lab=vdd}
T {mid-rail Ron at ss_cold} 2200 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=T1NN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l233 lab=an}
C {lab_pin.sym} -20 1760 0 0 {name=l234 lab=phi2d}
C {lab_pin.sym} 20 1790 0 1 {name=l235 lab=outn}
C {lab_pin.sym} 20 1760 0 1 {name=l236 lab=vss}
T {mid-rail Ron at ss_cold} -40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1760 0 0 {name=T1NP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l237 lab=an}
C {lab_pin.sym} 300 1760 0 0 {name=l238 lab=phi2b}
C {lab_pin.sym} 340 1730 0 1 {name=l239 lab=outn}
C {lab_pin.sym} 340 1760 0 1 {name=l240 lab=vdd}
T {mid-rail Ron at ss_cold} 280 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1760 0 0 {name=T2PN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1730 0 1 {name=l241 lab=ap}
C {lab_pin.sym} 620 1760 0 0 {name=l242 lab=phi1ed}
C {lab_pin.sym} 660 1790 0 1 {name=l243 lab=vcm}
C {lab_pin.sym} 660 1760 0 1 {name=l244 lab=vss}
T {mid-rail Ron at ss_cold} 600 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1760 0 0 {name=T2PP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l245 lab=ap}
C {lab_pin.sym} 940 1760 0 0 {name=l246 lab=phi1eb}
C {lab_pin.sym} 980 1730 0 1 {name=l247 lab=vcm}
C {lab_pin.sym} 980 1760 0 1 {name=l248 lab=vdd}
T {mid-rail Ron at ss_cold} 920 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1760 0 0 {name=T2NN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l249 lab=an}
C {lab_pin.sym} 1260 1760 0 0 {name=l250 lab=phi1ed}
C {lab_pin.sym} 1300 1790 0 1 {name=l251 lab=vcm}
C {lab_pin.sym} 1300 1760 0 1 {name=l252 lab=vss}
T {mid-rail Ron at ss_cold} 1240 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1760 0 0 {name=T2NP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l253 lab=an}
C {lab_pin.sym} 1580 1760 0 0 {name=l254 lab=phi1eb}
C {lab_pin.sym} 1620 1730 0 1 {name=l255 lab=vcm}
C {lab_pin.sym} 1620 1760 0 1 {name=l256 lab=vdd}
T {mid-rail Ron at ss_cold} 1560 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1760 0 0 {name=T3PN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1730 0 1 {name=l257 lab=bp}
C {lab_pin.sym} 1900 1760 0 0 {name=l258 lab=phi2d}
C {lab_pin.sym} 1940 1790 0 1 {name=l259 lab=cmc}
C {lab_pin.sym} 1940 1760 0 1 {name=l260 lab=vss}
T {mid-rail Ron at ss_cold} 1880 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1760 0 0 {name=T3PP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1790 0 1 {name=l261 lab=bp}
C {lab_pin.sym} 2220 1760 0 0 {name=l262 lab=phi2b}
C {lab_pin.sym} 2260 1730 0 1 {name=l263 lab=cmc}
C {lab_pin.sym} 2260 1760 0 1 {name=l264 lab=vdd}
T {mid-rail Ron at ss_cold} 2200 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=T3NN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l265 lab=bn}
C {lab_pin.sym} -20 1980 0 0 {name=l266 lab=phi2d}
C {lab_pin.sym} 20 2010 0 1 {name=l267 lab=cmc}
C {lab_pin.sym} 20 1980 0 1 {name=l268 lab=vss}
T {mid-rail Ron at ss_cold} -40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1980 0 0 {name=T3NP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2010 0 1 {name=l269 lab=bn}
C {lab_pin.sym} 300 1980 0 0 {name=l270 lab=phi2b}
C {lab_pin.sym} 340 1950 0 1 {name=l271 lab=cmc}
C {lab_pin.sym} 340 1980 0 1 {name=l272 lab=vdd}
T {mid-rail Ron at ss_cold} 280 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1980 0 0 {name=T4PN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1950 0 1 {name=l273 lab=bp}
C {lab_pin.sym} 620 1980 0 0 {name=l274 lab=phi1ed}
C {lab_pin.sym} 660 2010 0 1 {name=l275 lab=cmq}
C {lab_pin.sym} 660 1980 0 1 {name=l276 lab=vss}
T {mid-rail Ron at ss_cold} 600 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1980 0 0 {name=T4PP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2010 0 1 {name=l277 lab=bp}
C {lab_pin.sym} 940 1980 0 0 {name=l278 lab=phi1eb}
C {lab_pin.sym} 980 1950 0 1 {name=l279 lab=cmq}
C {lab_pin.sym} 980 1980 0 1 {name=l280 lab=vdd}
T {mid-rail Ron at ss_cold} 920 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1980 0 0 {name=T4NN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1950 0 1 {name=l281 lab=bn}
C {lab_pin.sym} 1260 1980 0 0 {name=l282 lab=phi1ed}
C {lab_pin.sym} 1300 2010 0 1 {name=l283 lab=cmq}
C {lab_pin.sym} 1300 1980 0 1 {name=l284 lab=vss}
T {mid-rail Ron at ss_cold} 1240 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1980 0 0 {name=T4NP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2010 0 1 {name=l285 lab=bn}
C {lab_pin.sym} 1580 1980 0 0 {name=l286 lab=phi1eb}
C {lab_pin.sym} 1620 1950 0 1 {name=l287 lab=cmq}
C {lab_pin.sym} 1620 1980 0 1 {name=l288 lab=vdd}
T {mid-rail Ron at ss_cold} 1560 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1980 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2010 0 1 {name=l289 lab=phi1ei}
C {lab_pin.sym} 1900 1980 0 0 {name=l290 lab=phi1e}
C {lab_pin.sym} 1940 1950 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1940 1980 0 1 {name=l292 lab=vdd}
T {phi1e input, one small gate} 1880 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1980 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1950 0 1 {name=l293 lab=phi1ei}
C {lab_pin.sym} 2220 1980 0 0 {name=l294 lab=phi1e}
C {lab_pin.sym} 2260 2010 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2260 1980 0 1 {name=l296 lab=vss}
T {phi1e input, one small gate} 2200 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l297 lab=fastb}
C {lab_pin.sym} -20 2200 0 0 {name=l298 lab=fast}
C {lab_pin.sym} 20 2170 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l300 lab=vdd}
T {drives MPS} -40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2200 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2170 0 1 {name=l301 lab=fastb}
C {lab_pin.sym} 300 2200 0 0 {name=l302 lab=fast}
C {lab_pin.sym} 340 2230 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 340 2200 0 1 {name=l304 lab=vss}
T {drives MPS} 280 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2200 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2230 0 1 {name=l305 lab=phi2i}
C {lab_pin.sym} 620 2200 0 0 {name=l306 lab=phi2}
C {lab_pin.sym} 660 2170 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 660 2200 0 1 {name=l308 lab=vdd}
T {phi2 input, one small gate} 600 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 1 {name=l309 lab=phi2i}
C {lab_pin.sym} 940 2200 0 0 {name=l310 lab=phi2}
C {lab_pin.sym} 980 2230 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 980 2200 0 1 {name=l312 lab=vss}
T {phi2 input, one small gate} 920 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MPI4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l346 lab=phi1ed}
C {lab_pin.sym} -20 2860 0 0 {name=l347 lab=phi1ei}
C {lab_pin.sym} 20 2830 0 1 {name=l348 lab=vdd}
C {lab_pin.sym} 20 2860 0 1 {name=l349 lab=vdd}
T {drives 3 TG nmos, 48u} -40 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2860 0 0 {name=MNI4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2830 0 1 {name=l350 lab=phi1ed}
C {lab_pin.sym} 300 2860 0 0 {name=l351 lab=phi1ei}
C {lab_pin.sym} 340 2890 0 1 {name=l352 lab=vss}
C {lab_pin.sym} 340 2860 0 1 {name=l353 lab=vss}
T {drives 3 TG nmos, 48u} 280 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2860 0 0 {name=MPI5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2890 0 1 {name=l354 lab=phi1eb}
C {lab_pin.sym} 620 2860 0 0 {name=l355 lab=phi1ed}
C {lab_pin.sym} 660 2830 0 1 {name=l356 lab=vdd}
C {lab_pin.sym} 660 2860 0 1 {name=l357 lab=vdd}
T {drives 3 TG pmos, 96u} 600 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2860 0 0 {name=MNI5 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2830 0 1 {name=l358 lab=phi1eb}
C {lab_pin.sym} 940 2860 0 0 {name=l359 lab=phi1ed}
C {lab_pin.sym} 980 2890 0 1 {name=l360 lab=vss}
C {lab_pin.sym} 980 2860 0 1 {name=l361 lab=vss}
T {drives 3 TG pmos, 96u} 920 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2860 0 0 {name=MPI6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2890 0 1 {name=l362 lab=phi2d}
C {lab_pin.sym} 1260 2860 0 0 {name=l363 lab=phi2i}
C {lab_pin.sym} 1300 2830 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} 1300 2860 0 1 {name=l365 lab=vdd}
T {drives 112u of gates} 1240 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=MNI6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 1 {name=l366 lab=phi2d}
C {lab_pin.sym} 1580 2860 0 0 {name=l367 lab=phi2i}
C {lab_pin.sym} 1620 2890 0 1 {name=l368 lab=vss}
C {lab_pin.sym} 1620 2860 0 1 {name=l369 lab=vss}
T {drives 112u of gates} 1560 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2860 0 0 {name=MPI7 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2890 0 1 {name=l370 lab=phi2b}
C {lab_pin.sym} 1900 2860 0 0 {name=l371 lab=phi2d}
C {lab_pin.sym} 1940 2830 0 1 {name=l372 lab=vdd}
C {lab_pin.sym} 1940 2860 0 1 {name=l373 lab=vdd}
T {drives 164u of gates} 1880 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2860 0 0 {name=MNI7 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2830 0 1 {name=l374 lab=phi2b}
C {lab_pin.sym} 2220 2860 0 0 {name=l375 lab=phi2d}
C {lab_pin.sym} 2260 2890 0 1 {name=l376 lab=vss}
C {lab_pin.sym} 2260 2860 0 1 {name=l377 lab=vss}
T {drives 164u of gates} 2200 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3080 0 0 {name=T5N l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 1 {name=l378 lab=cmc}
C {lab_pin.sym} -20 3080 0 0 {name=l379 lab=phi1ed}
C {lab_pin.sym} 20 3110 0 1 {name=l380 lab=cmq}
C {lab_pin.sym} 20 3080 0 1 {name=l381 lab=vss}
T {cmc to its bias in phi1e} -40 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3080 0 0 {name=T5P l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3110 0 1 {name=l382 lab=cmc}
C {lab_pin.sym} 300 3080 0 0 {name=l383 lab=phi1eb}
C {lab_pin.sym} 340 3050 0 1 {name=l384 lab=cmq}
C {lab_pin.sym} 340 3080 0 1 {name=l385 lab=vdd}
T {cmc to its bias in phi1e} 280 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3080 0 0 {name=MX3 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3050 0 1 {name=l386 lab=cmy}
C {lab_pin.sym} 620 3080 0 0 {name=l387 lab=o1a}
C {lab_pin.sym} 660 3110 0 1 {name=l388 lab=vss}
C {lab_pin.sym} 660 3080 0 1 {name=l389 lab=vss}
T {1/16 of MN5 same finger} 600 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3080 0 0 {name=MX4 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3050 0 1 {name=l390 lab=cmy}
C {lab_pin.sym} 940 3080 0 0 {name=l391 lab=o1b}
C {lab_pin.sym} 980 3110 0 1 {name=l392 lab=vss}
C {lab_pin.sym} 980 3080 0 1 {name=l393 lab=vss}
T {1/16 of MN5 same finger} 920 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3080 0 0 {name=MXD l=0.15u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3050 0 1 {name=l394 lab=cmq}
C {lab_pin.sym} 1260 3080 0 0 {name=l395 lab=ncas2}
C {lab_pin.sym} 1300 3110 0 1 {name=l396 lab=cmy}
C {lab_pin.sym} 1300 3080 0 1 {name=l397 lab=vss}
T {1/8 of MN5C} 1240 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3080 0 0 {name=MPE l=0.3u w=12.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3110 0 1 {name=l398 lab=cmq}
C {lab_pin.sym} 1580 3080 0 0 {name=l399 lab=cmq}
C {lab_pin.sym} 1620 3050 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 1620 3080 0 1 {name=l401 lab=vdd}
T {1/8 of MP7, width centres output CM} 1560 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 3080 0 0 {name=CQ model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 3050 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 1920 3110 0 1 {name=l403 lab=cmq}
T {holds cmq against T4 and T5 charge} 1880 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RZC w=2e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 1 {name=l404 lab=o1a}
C {lab_pin.sym} 0 3330 0 1 {name=l405 lab=zsa}
T {in parallel at 20 MS/s, Rz near 1/gm2} -40 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3300 0 0 {name=RZD w=2e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3270 0 1 {name=l406 lab=o1b}
C {lab_pin.sym} 320 3330 0 1 {name=l407 lab=zsb}
T {in parallel at 20 MS/s, Rz near 1/gm2} 280 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3300 0 0 {name=MZA l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3270 0 1 {name=l408 lab=za}
C {lab_pin.sym} 620 3300 0 0 {name=l409 lab=fast}
C {lab_pin.sym} 660 3330 0 1 {name=l410 lab=zsa}
C {lab_pin.sym} 660 3300 0 1 {name=l411 lab=vss}
T {Ron well under the 400 ohm leg} 600 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3300 0 0 {name=MZB l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3270 0 1 {name=l412 lab=zb}
C {lab_pin.sym} 940 3300 0 0 {name=l413 lab=fast}
C {lab_pin.sym} 980 3330 0 1 {name=l414 lab=zsb}
C {lab_pin.sym} 980 3300 0 1 {name=l415 lab=vss}
T {Ron well under the 400 ohm leg} 920 3350 0 0 0.2 0.2 {}
