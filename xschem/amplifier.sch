v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 680 0 1 {name=p2 lab=vss}
C {iopin.sym} 60 520 2 0 {name=p3 lab=ibias}
C {ipin.sym} 7820 1340 0 0 {name=p4 lab=fast}
C {ipin.sym} 5820 1340 0 0 {name=p5 lab=phi1e}
C {ipin.sym} 6820 1340 0 0 {name=p6 lab=phi2}
C {ipin.sym} 2160 260 0 0 {name=p7 lab=inp}
C {ipin.sym} 2880 260 2 0 {name=p8 lab=inn}
C {opin.sym} 7800 160 0 0 {name=p9 lab=outp}
C {opin.sym} 7800 240 0 0 {name=p10 lab=outn}
C {ipin.sym} 1140 1040 1 0 {name=p11 lab=vcm}
C {opin.sym} 5500 1600 0 0 {name=p12 lab=vcmi}
N -60 0 5920 0 {lab=vdd}
N -60 680 5920 680 {lab=vss}
T {bias} 100 -120 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 580 0 0 {name=MN0 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 580 200 610 {lab=vss}
T {ibias diode 20 uA} 270 558 0 0 0.2 0.2 {layer=11}
N 60 520 160 520 {lab=ibias}
N 160 520 200 520 {lab=ibias}
N 200 520 200 550 {lab=ibias}
N 160 580 160 520 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 580 0 0 {name=MNL1 l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 580 480 610 {lab=vss}
T {fixed leg 10 uA at pb
Vds} 550 558 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 580 0 0 {name=MNL2 l=0.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 580 760 610 {lab=vss}
T {fast leg 30 uA} 830 558 0 0 0.2 0.2 {layer=11}
N 160 580 160 640 {lab=ibias}
N 160 640 440 640 {lab=ibias}
N 440 640 720 640 {lab=ibias}
N 440 580 440 640 {lab=ibias}
N 720 580 720 640 {lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP0 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 100 480 70 {lab=vdd}
T {pbias diode 2.5 uA/um} 550 78 0 0 0.2 0.2 {layer=11}
N 480 130 480 180 {lab=pb}
N 480 180 480 300 {lab=pb}
N 480 300 480 550 {lab=pb}
N 440 100 440 180 {lab=pb}
N 440 180 480 180 {lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 420 0 0 {name=MNS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 420 0 1 {name=l4 sig_type=std_logic lab=vss text_size_0=0.2}
T {leg switch Ron small} 830 398 0 0 0.2 0.2 {layer=11}
N 760 390 760 300 {lab=pb}
N 760 300 480 300 {lab=pb}
N 760 450 760 550 {lab=leg}
N 720 420 690 420 {lab=fast}
C {lab_pin.sym} 690 420 0 0 {name=l5 sig_type=std_logic lab=fast}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 100 0 0 {name=MPN l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 100 1040 70 {lab=vdd}
T {nbias feed 80 uA, nb up
in reset} 1110 78 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 580 0 0 {name=MNB l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 580 1040 610 {lab=vss}
T {nbias diode 80 uA} 1110 558 0 0 0.2 0.2 {layer=11}
N 1040 130 1040 500 {lab=nb}
N 1040 500 1040 550 {lab=nb}
N 1000 580 1000 500 {lab=nb}
N 1000 500 1040 500 {lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MPC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 100 1320 70 {lab=vdd}
T {ncas feed 20 uA} 1390 78 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=MNC1 l=0.8u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l6 sig_type=std_logic lab=vss text_size_0=0.2}
T {cascode replica density} 1390 398 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 580 0 0 {name=MNC2 l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 580 1320 610 {lab=vss}
T {triode drop for sink Vds} 1390 558 0 0 0.2 0.2 {layer=11}
N 1320 130 1320 340 {lab=ncas}
N 1320 340 1320 390 {lab=ncas}
N 1280 420 1280 340 {lab=ncas}
N 1280 340 1320 340 {lab=ncas}
N 1280 420 1280 580 {lab=ncas}
N 1320 450 1320 550 {lab=nm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=MPC3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1600 100 1600 70 {lab=vdd}
T {ncas2 feed 12 uA} 1670 78 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 420 0 0 {name=MNC5 l=0.15u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 420 0 1 {name=l7 sig_type=std_logic lab=vss text_size_0=0.2}
T {MN5C current density} 1670 398 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 580 0 0 {name=MNC6 l=1.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 580 1600 610 {lab=vss}
T {keeps MN5 saturated at
ss_cold} 1670 558 0 0 0.2 0.2 {layer=11}
N 1600 130 1600 340 {lab=ncas2}
N 1600 340 1600 390 {lab=ncas2}
N 1560 420 1560 340 {lab=ncas2}
N 1560 340 1600 340 {lab=ncas2}
N 1560 420 1560 580 {lab=ncas2}
N 1600 450 1600 550 {lab=n2m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 100 0 0 {name=MPC2 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1880 100 1880 70 {lab=vdd}
T {triode drop for source
Vsd} 1950 78 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 260 0 0 {name=MPC1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 260 0 1 {name=l8 sig_type=std_logic lab=vdd text_size_0=0.2}
T {cascode replica density} 1950 238 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 580 0 0 {name=MNPC l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 580 1880 610 {lab=vss}
T {pcas feed 20 uA} 1950 558 0 0 0.2 0.2 {layer=11}
N 1880 130 1880 230 {lab=pm}
N 1880 290 1880 340 {lab=pcas}
N 1880 340 1880 550 {lab=pcas}
N 1840 100 1840 260 {lab=pcas}
N 1840 260 1840 340 {lab=pcas}
N 1840 340 1880 340 {lab=pcas}
N 440 100 440 40 {lab=pb}
N 440 40 1000 40 {lab=pb}
N 1000 40 1280 40 {lab=pb}
N 1280 40 1560 40 {lab=pb}
N 1000 100 1000 40 {lab=pb}
N 1280 100 1280 40 {lab=pb}
N 1560 100 1560 40 {lab=pb}
N 1000 580 1000 640 {lab=nb}
N 1000 640 1840 640 {lab=nb}
N 1840 580 1840 640 {lab=nb}
N 480 70 480 0 {lab=vdd}
N 1040 70 1040 0 {lab=vdd}
N 1320 70 1320 0 {lab=vdd}
N 1600 70 1600 0 {lab=vdd}
N 1880 70 1880 0 {lab=vdd}
N 200 610 200 680 {lab=vss}
N 480 610 480 680 {lab=vss}
N 760 610 760 680 {lab=vss}
N 1040 610 1040 680 {lab=vss}
N 1320 610 1320 680 {lab=vss}
N 1600 610 1600 680 {lab=vss}
N 1880 610 1880 680 {lab=vss}
C {lab_wire.sym} 1420 40 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1420 640 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1320 240 0 0 {name=l11 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 1600 240 0 0 {name=l12 sig_type=std_logic lab=ncas2}
C {lab_wire.sym} 1880 460 0 0 {name=l13 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 1320 500 0 0 {name=l14 sig_type=std_logic lab=nm}
C {lab_wire.sym} 1600 500 0 0 {name=l15 sig_type=std_logic lab=n2m}
C {lab_wire.sym} 1880 180 0 0 {name=l16 sig_type=std_logic lab=pm}
C {lab_wire.sym} 760 500 0 0 {name=l17 sig_type=std_logic lab=leg}
C {lab_wire.sym} 600 640 0 0 {name=l18 sig_type=std_logic lab=ibias}
T {input pair and tail} 2200 -120 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2510 100 0 0 {name=MPT l=0.5u w=280u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2530 100 2530 70 {lab=vdd}
T {tail 730 uA for ss_hot
crossover} 2600 78 0 0 0.2 0.2 {layer=11}
N 2490 100 2460 100 {lab=pb}
C {lab_pin.sym} 2460 100 0 0 {name=l19 sig_type=std_logic lab=pb}
N 2530 70 2530 0 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 260 0 0 {name=MP1 l=0.15u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2300 260 2300 230 {lab=tail}
T {gm 4.6 mS at ss_hot} 2370 238 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 260 0 1 {name=MP2 l=0.15u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2760 260 2760 230 {lab=tail}
T {gm 4.6 mS at ss_hot} 2690 238 0 1 0.2 0.2 {layer=11}
N 2530 130 2530 200 {lab=tail}
N 2300 230 2300 200 {lab=tail}
N 2300 200 2530 200 {lab=tail}
N 2530 200 2760 200 {lab=tail}
N 2760 200 2760 230 {lab=tail}
N 2160 260 2260 260 {lab=inp}
N 2880 260 2800 260 {lab=inn}
N 2300 290 2300 500 {lab=fa}
N 2300 500 3100 500 {lab=fa}
N 2760 290 2760 480 {lab=fb}
N 2760 480 4300 480 {lab=fb}
C {lab_wire.sym} 2420 200 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_wire.sym} 2600 500 0 0 {name=l23 sig_type=std_logic lab=fa}
C {lab_wire.sym} 3000 480 0 0 {name=l24 sig_type=std_logic lab=fb}
T {folded cascode} 3000 -120 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 100 0 0 {name=MP3 l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3100 100 3100 70 {lab=vdd}
T {source 120 uA} 3170 78 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 260 0 0 {name=MP5 l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 260 0 1 {name=l25 sig_type=std_logic lab=vdd text_size_0=0.2}
T {cascode 120 uA} 3170 238 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 420 0 0 {name=MN3 l=0.8u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 420 0 1 {name=l26 sig_type=std_logic lab=vss text_size_0=0.2}
T {cascode gain at low Vds} 3170 398 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 580 0 0 {name=MN1A l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3100 580 3100 610 {lab=vss}
T {fixed sink 320 uA} 3170 558 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 100 0 1 {name=MP4 l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4300 100 4300 70 {lab=vdd}
T {source 120 uA} 4230 78 0 1 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 260 0 1 {name=MP6 l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 260 0 0 {name=l27 sig_type=std_logic lab=vdd text_size_0=0.2}
T {cascode 120 uA} 4230 238 0 1 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 420 0 1 {name=MN4 l=0.8u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 420 0 0 {name=l28 sig_type=std_logic lab=vss text_size_0=0.2}
T {cascode gain at low Vds} 4230 398 0 1 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 580 0 1 {name=MN2A l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4300 580 4300 610 {lab=vss}
T {fixed sink 320 uA} 4230 558 0 1 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 580 0 1 {name=MN1B l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3560 580 3560 610 {lab=vss}
T {CM controlled sink} 3490 558 0 1 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 580 0 0 {name=MN2B l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3840 580 3840 610 {lab=vss}
T {CM controlled sink} 3910 558 0 0 0.2 0.2 {layer=11}
N 3100 70 3100 0 {lab=vdd}
N 3100 130 3100 230 {lab=ta}
N 3100 290 3100 390 {lab=o1a}
N 3100 450 3100 550 {lab=fa}
N 3100 610 3100 680 {lab=vss}
N 3060 100 3030 100 {lab=pb}
C {lab_pin.sym} 3030 100 0 0 {name=l29 sig_type=std_logic lab=pb}
N 3060 260 3030 260 {lab=pcas}
C {lab_pin.sym} 3030 260 0 0 {name=l30 sig_type=std_logic lab=pcas}
N 3060 420 3030 420 {lab=ncas}
C {lab_pin.sym} 3030 420 0 0 {name=l31 sig_type=std_logic lab=ncas}
N 3060 580 3030 580 {lab=nb}
C {lab_pin.sym} 3030 580 0 0 {name=l32 sig_type=std_logic lab=nb}
N 4300 70 4300 0 {lab=vdd}
N 4300 130 4300 230 {lab=tb}
N 4300 290 4300 390 {lab=o1b}
N 4300 450 4300 550 {lab=fb}
N 4300 610 4300 680 {lab=vss}
N 4340 100 4370 100 {lab=pb}
C {lab_pin.sym} 4370 100 0 1 {name=l33 sig_type=std_logic lab=pb}
N 4340 260 4370 260 {lab=pcas}
C {lab_pin.sym} 4370 260 0 1 {name=l34 sig_type=std_logic lab=pcas}
N 4340 420 4370 420 {lab=ncas}
C {lab_pin.sym} 4370 420 0 1 {name=l35 sig_type=std_logic lab=ncas}
N 4340 580 4370 580 {lab=nb}
C {lab_pin.sym} 4370 580 0 1 {name=l36 sig_type=std_logic lab=nb}
N 3560 550 3560 500 {lab=fa}
N 3560 500 3100 500 {lab=fa}
N 3840 550 3840 480 {lab=fb}
N 3600 580 3700 580 {lab=ncm}
N 3700 580 3800 580 {lab=ncm}
N 3700 580 3700 620 {lab=ncm}
C {lab_pin.sym} 3700 620 3 0 {name=l37 sig_type=std_logic lab=ncm}
N 3560 610 3560 680 {lab=vss}
N 3840 610 3840 680 {lab=vss}
C {lab_wire.sym} 3100 180 0 0 {name=l38 sig_type=std_logic lab=ta}
C {lab_wire.sym} 4300 180 0 0 {name=l39 sig_type=std_logic lab=tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 340 0 0 {name=TON l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 340 0 1 {name=l40 sig_type=std_logic lab=vss text_size_0=0.2}
T {low Vth length for 1.08
V} 4630 318 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 340 2 1 {name=TOP l=0.2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5000 340 0 1 {name=l41 sig_type=std_logic lab=vdd text_size_0=0.2}
T {low Vth length for 1.08
V} 5070 318 0 0 0.2 0.2 {layer=11}
N 3100 300 4560 300 {lab=o1a}
N 4560 300 5000 300 {lab=o1a}
N 5000 300 5320 300 {lab=o1a}
N 4300 380 4560 380 {lab=o1b}
N 4560 380 5000 380 {lab=o1b}
N 5000 380 5800 380 {lab=o1b}
N 4560 310 4560 300 {lab=o1a}
N 4560 370 4560 380 {lab=o1b}
N 5000 310 5000 300 {lab=o1a}
N 5000 370 5000 380 {lab=o1b}
N 4520 340 4490 340 {lab=phi2b}
C {lab_pin.sym} 4490 340 0 0 {name=l42 sig_type=std_logic lab=phi2b}
N 4960 340 4930 340 {lab=phi2d}
C {lab_pin.sym} 4930 340 0 0 {name=l43 sig_type=std_logic lab=phi2d}
C {lab_wire.sym} 3900 300 0 0 {name=l44 sig_type=std_logic lab=o1a}
C {lab_wire.sym} 4450 380 0 0 {name=l45 sig_type=std_logic lab=o1b}
T {second stage} 5300 -120 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 100 0 0 {name=MP7 l=0.3u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5460 100 5460 70 {lab=vdd}
T {load 340 uA short L for
small cmc cap} 5530 78 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 420 0 0 {name=MN5C l=0.15u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 420 0 1 {name=l46 sig_type=std_logic lab=vss text_size_0=0.2}
T {cascode for second stage
gain} 5530 398 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 580 0 0 {name=MN5 l=0.25u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5460 580 5460 610 {lab=vss}
T {L 0.25 sets o1 near 0.45
V} 5530 558 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 100 0 0 {name=MP8 l=0.3u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5920 100 5920 70 {lab=vdd}
T {load 340 uA short L for
small cmc cap} 5990 78 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 420 0 0 {name=MN6C l=0.15u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 420 0 1 {name=l47 sig_type=std_logic lab=vss text_size_0=0.2}
T {cascode for second stage
gain} 5990 398 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 580 0 0 {name=MN6 l=0.25u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5920 580 5920 610 {lab=vss}
T {L 0.25 sets o1 near 0.45
V} 5990 558 0 0 0.2 0.2 {layer=11}
N 5460 70 5460 0 {lab=vdd}
N 5460 130 5460 390 {lab=outp}
N 5460 450 5460 550 {lab=sa}
N 5460 610 5460 680 {lab=vss}
C {lab_pin.sym} 5420 100 0 0 {name=l48 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 5420 420 0 0 {name=l49 sig_type=std_logic lab=ncas2}
N 5320 300 5320 580 {lab=o1a}
N 5320 580 5420 580 {lab=o1a}
N 5920 70 5920 0 {lab=vdd}
N 5920 130 5920 390 {lab=outn}
N 5920 450 5920 550 {lab=sb}
N 5920 610 5920 680 {lab=vss}
C {lab_pin.sym} 5880 100 0 0 {name=l50 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 5880 420 0 0 {name=l51 sig_type=std_logic lab=ncas2}
N 5800 380 5800 580 {lab=o1b}
N 5800 580 5880 580 {lab=o1b}
C {lab_wire.sym} 5460 500 0 0 {name=l52 sig_type=std_logic lab=sa}
C {lab_wire.sym} 5920 500 0 0 {name=l53 sig_type=std_logic lab=sb}
T {Miller compensation, output short} 6380 -300 0 0 0.45 0.45 {}
N 5460 160 6900 160 {lab=outp}
N 6900 160 7800 160 {lab=outp}
N 5920 240 6900 240 {lab=outn}
N 6900 240 7800 240 {lab=outn}
C {sg13g2_pr/cap_cmim.sym} 6500 100 0 0 {name=CCA model=cap_cmim w=12.9e-6 l=12.9e-6 m=10 spiceprefix=X}
T {2.5 pF for 60 MHz
at ss_hot} 6630 80 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/rppd.sym} 6500 -60 0 0 {name=RZA w=2e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {1.3 kohm, above 1/gm2
at ff, 105 C, 5 MS/s} 6630 -80 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/rppd.sym} 6900 -90 0 0 {name=RZC w=2e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {in parallel at 20
MS/s, Rz near 1/gm2} 7030 -110 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 6880 20 2 1 {name=MZA l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6900 20 0 1 {name=l56 sig_type=std_logic lab=vss text_size_0=0.2}
T {wide, as its gate drive is
only 0.5 V at ss_cold} 7030 0 0 0 0.2 0.2 {layer=11}
N 6400 -150 6500 -150 {lab=o1a}
N 6500 -150 6500 -90 {lab=o1a}
N 6500 -150 6900 -150 {lab=o1a}
N 6900 -150 6900 -120 {lab=o1a}
C {lab_pin.sym} 6400 -150 0 0 {name=l57 sig_type=std_logic lab=o1a}
N 6500 -30 6500 50 {lab=za}
N 6500 50 6500 70 {lab=za}
N 6900 50 6500 50 {lab=za}
N 6900 -60 6900 -10 {lab=zsa}
N 6500 130 6500 160 {lab=outp}
N 6860 20 6830 20 {lab=fast}
C {lab_pin.sym} 6830 20 0 0 {name=l58 sig_type=std_logic lab=fast}
C {sg13g2_pr/cap_cmim.sym} 6500 300 2 1 {name=CCB model=cap_cmim w=12.9e-6 l=12.9e-6 m=10 spiceprefix=X}
T {2.5 pF for 60 MHz
at ss_hot} 6630 310 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/rppd.sym} 6500 460 2 1 {name=RZB w=2e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {1.3 kohm, above 1/gm2
at ff, 105 C, 5 MS/s} 6630 470 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/rppd.sym} 6900 490 2 1 {name=RZD w=2e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {in parallel at 20
MS/s, Rz near 1/gm2} 7030 500 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 6880 380 0 0 {name=MZB l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6900 380 0 1 {name=l59 sig_type=std_logic lab=vss text_size_0=0.2}
T {wide, as its gate drive is
only 0.5 V at ss_cold} 7030 370 0 0 0.2 0.2 {layer=11}
N 6400 550 6500 550 {lab=o1b}
N 6500 550 6500 490 {lab=o1b}
N 6500 550 6900 550 {lab=o1b}
N 6900 550 6900 520 {lab=o1b}
C {lab_pin.sym} 6400 550 0 0 {name=l60 sig_type=std_logic lab=o1b}
N 6500 330 6500 350 {lab=zb}
N 6500 350 6500 430 {lab=zb}
N 6900 350 6500 350 {lab=zb}
N 6900 410 6900 460 {lab=zsb}
N 6500 270 6500 240 {lab=outn}
N 6860 380 6830 380 {lab=fast}
C {lab_pin.sym} 6830 380 0 0 {name=l61 sig_type=std_logic lab=fast}
C {lab_wire.sym} 6500 0 0 0 {name=l62 sig_type=std_logic lab=za}
C {lab_wire.sym} 6900 -40 0 0 {name=l63 sig_type=std_logic lab=zsa}
C {lab_wire.sym} 6500 390 0 0 {name=l64 sig_type=std_logic lab=zb}
C {lab_wire.sym} 6900 440 0 0 {name=l65 sig_type=std_logic lab=zsb}
C {sg13g2_pr/sg13_lv_nmos.sym} 7180 200 0 0 {name=TSN l=0.13u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7200 200 0 1 {name=l66 sig_type=std_logic lab=vss text_size_0=0.2}
T {clears residue at ss
1.08 V} 7270 178 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 7580 200 2 1 {name=TSP l=0.13u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7600 200 0 1 {name=l67 sig_type=std_logic lab=vdd text_size_0=0.2}
T {clears residue at ss
1.08 V} 7670 178 0 0 0.2 0.2 {layer=11}
N 7200 170 7200 160 {lab=outp}
N 7200 230 7200 240 {lab=outn}
N 7600 170 7600 160 {lab=outp}
N 7600 230 7600 240 {lab=outn}
N 7160 200 7140 200 {lab=phi2b}
C {lab_pin.sym} 7140 200 0 0 {name=l68 sig_type=std_logic lab=phi2b}
N 7560 200 7540 200 {lab=phi2d}
C {lab_pin.sym} 7540 200 0 0 {name=l69 sig_type=std_logic lab=phi2d}
T {SC-CMFB} 60 880 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1200 2 1 {name=T1PN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1200 0 1 {name=l70 sig_type=std_logic lab=vss text_size_0=0.2}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 1 {name=T1PP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l71 sig_type=std_logic lab=vdd text_size_0=0.2}
N 300 1170 400 1170 {lab=outp}
N 400 1170 500 1170 {lab=outp}
N 300 1230 400 1230 {lab=ap}
N 400 1230 500 1230 {lab=ap}
N 400 1170 400 1100 {lab=outp}
N 400 1230 400 1300 {lab=ap}
N 260 1200 240 1200 {lab=phi2d}
C {lab_pin.sym} 240 1200 0 0 {name=l72 sig_type=std_logic lab=phi2d text_size_0=0.2}
N 540 1200 560 1200 {lab=phi2b}
C {lab_pin.sym} 560 1200 0 1 {name=l73 sig_type=std_logic lab=phi2b text_size_0=0.2}
T {mid-rail Ron at
ss_cold} 412 1238 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1200 2 1 {name=T2PN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 1 {name=l74 sig_type=std_logic lab=vss text_size_0=0.2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 1 {name=T2PP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l75 sig_type=std_logic lab=vdd text_size_0=0.2}
N 780 1170 880 1170 {lab=vcm}
N 880 1170 980 1170 {lab=vcm}
N 780 1230 880 1230 {lab=ap}
N 880 1230 980 1230 {lab=ap}
N 880 1170 880 1100 {lab=vcm}
N 880 1230 880 1300 {lab=ap}
N 740 1200 720 1200 {lab=phi1ed}
C {lab_pin.sym} 720 1200 0 0 {name=l76 sig_type=std_logic lab=phi1ed text_size_0=0.2}
N 1020 1200 1040 1200 {lab=phi1eb}
C {lab_pin.sym} 1040 1200 0 1 {name=l77 sig_type=std_logic lab=phi1eb text_size_0=0.2}
T {mid-rail Ron at
ss_cold} 892 1238 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1600 0 0 {name=T3PN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1600 0 1 {name=l78 sig_type=std_logic lab=vss text_size_0=0.2}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 2 0 {name=T3PP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1600 0 0 {name=l79 sig_type=std_logic lab=vdd text_size_0=0.2}
N 300 1570 400 1570 {lab=bp}
N 400 1570 500 1570 {lab=bp}
N 300 1630 400 1630 {lab=cmc}
N 400 1630 500 1630 {lab=cmc}
N 400 1570 400 1500 {lab=bp}
N 400 1630 400 1700 {lab=cmc}
N 260 1600 240 1600 {lab=phi2d}
C {lab_pin.sym} 240 1600 0 0 {name=l80 sig_type=std_logic lab=phi2d text_size_0=0.2}
N 540 1600 560 1600 {lab=phi2b}
C {lab_pin.sym} 560 1600 0 1 {name=l81 sig_type=std_logic lab=phi2b text_size_0=0.2}
T {mid-rail Ron at
ss_cold} 412 1638 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1600 0 0 {name=T4PN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 1 {name=l82 sig_type=std_logic lab=vss text_size_0=0.2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 2 0 {name=T4PP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1600 0 0 {name=l83 sig_type=std_logic lab=vdd text_size_0=0.2}
N 780 1570 880 1570 {lab=bp}
N 880 1570 980 1570 {lab=bp}
N 780 1630 880 1630 {lab=cmq}
N 880 1630 980 1630 {lab=cmq}
N 880 1570 880 1500 {lab=bp}
N 880 1630 880 1700 {lab=cmq}
N 740 1600 720 1600 {lab=phi1ed}
C {lab_pin.sym} 720 1600 0 0 {name=l84 sig_type=std_logic lab=phi1ed text_size_0=0.2}
N 1020 1600 1040 1600 {lab=phi1eb}
C {lab_pin.sym} 1040 1600 0 1 {name=l85 sig_type=std_logic lab=phi1eb text_size_0=0.2}
T {mid-rail Ron at
ss_cold} 892 1638 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 2 1 {name=T2NN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1200 0 1 {name=l86 sig_type=std_logic lab=vss text_size_0=0.2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1200 0 1 {name=T2NP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1200 0 0 {name=l87 sig_type=std_logic lab=vdd text_size_0=0.2}
N 1300 1170 1400 1170 {lab=vcm}
N 1400 1170 1500 1170 {lab=vcm}
N 1300 1230 1400 1230 {lab=an}
N 1400 1230 1500 1230 {lab=an}
N 1400 1170 1400 1100 {lab=vcm}
N 1400 1230 1400 1300 {lab=an}
N 1260 1200 1240 1200 {lab=phi1ed}
C {lab_pin.sym} 1240 1200 0 0 {name=l88 sig_type=std_logic lab=phi1ed text_size_0=0.2}
N 1540 1200 1560 1200 {lab=phi1eb}
C {lab_pin.sym} 1560 1200 0 1 {name=l89 sig_type=std_logic lab=phi1eb text_size_0=0.2}
T {mid-rail Ron at
ss_cold} 1412 1238 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 2 1 {name=T1NN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1200 0 1 {name=l90 sig_type=std_logic lab=vss text_size_0=0.2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1200 0 1 {name=T1NP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1200 0 0 {name=l91 sig_type=std_logic lab=vdd text_size_0=0.2}
N 1820 1170 1920 1170 {lab=outn}
N 1920 1170 2020 1170 {lab=outn}
N 1820 1230 1920 1230 {lab=an}
N 1920 1230 2020 1230 {lab=an}
N 1920 1170 1920 1100 {lab=outn}
N 1920 1230 1920 1300 {lab=an}
N 1780 1200 1760 1200 {lab=phi2d}
C {lab_pin.sym} 1760 1200 0 0 {name=l92 sig_type=std_logic lab=phi2d text_size_0=0.2}
N 2060 1200 2080 1200 {lab=phi2b}
C {lab_pin.sym} 2080 1200 0 1 {name=l93 sig_type=std_logic lab=phi2b text_size_0=0.2}
T {mid-rail Ron at
ss_cold} 1932 1238 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1600 0 0 {name=T4NN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1600 0 1 {name=l94 sig_type=std_logic lab=vss text_size_0=0.2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1600 2 0 {name=T4NP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1600 0 0 {name=l95 sig_type=std_logic lab=vdd text_size_0=0.2}
N 1300 1570 1400 1570 {lab=bn}
N 1400 1570 1500 1570 {lab=bn}
N 1300 1630 1400 1630 {lab=cmq}
N 1400 1630 1500 1630 {lab=cmq}
N 1400 1570 1400 1500 {lab=bn}
N 1400 1630 1400 1700 {lab=cmq}
N 1260 1600 1240 1600 {lab=phi1ed}
C {lab_pin.sym} 1240 1600 0 0 {name=l96 sig_type=std_logic lab=phi1ed text_size_0=0.2}
N 1540 1600 1560 1600 {lab=phi1eb}
C {lab_pin.sym} 1560 1600 0 1 {name=l97 sig_type=std_logic lab=phi1eb text_size_0=0.2}
T {mid-rail Ron at
ss_cold} 1412 1638 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=T3NN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1600 0 1 {name=l98 sig_type=std_logic lab=vss text_size_0=0.2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1600 2 0 {name=T3NP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1600 0 0 {name=l99 sig_type=std_logic lab=vdd text_size_0=0.2}
N 1820 1570 1920 1570 {lab=bn}
N 1920 1570 2020 1570 {lab=bn}
N 1820 1630 1920 1630 {lab=cmc}
N 1920 1630 2020 1630 {lab=cmc}
N 1920 1570 1920 1500 {lab=bn}
N 1920 1630 1920 1700 {lab=cmc}
N 1780 1600 1760 1600 {lab=phi2d}
C {lab_pin.sym} 1760 1600 0 0 {name=l100 sig_type=std_logic lab=phi2d text_size_0=0.2}
N 2060 1600 2080 1600 {lab=phi2b}
C {lab_pin.sym} 2080 1600 0 1 {name=l101 sig_type=std_logic lab=phi2b text_size_0=0.2}
T {mid-rail Ron at
ss_cold} 1932 1638 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1800 2 1 {name=T5N l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1800 0 1 {name=l102 sig_type=std_logic lab=vss text_size_0=0.2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1800 0 1 {name=T5P l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1800 0 0 {name=l103 sig_type=std_logic lab=vdd text_size_0=0.2}
N 1040 1770 1140 1770 {lab=cmq}
N 1140 1770 1240 1770 {lab=cmq}
N 1040 1830 1140 1830 {lab=cmc}
N 1140 1830 1240 1830 {lab=cmc}
N 1140 1770 1140 1700 {lab=cmq}
N 1140 1830 1140 1900 {lab=cmc}
N 1000 1800 980 1800 {lab=phi1ed}
C {lab_pin.sym} 980 1800 0 0 {name=l104 sig_type=std_logic lab=phi1ed text_size_0=0.2}
N 1280 1800 1300 1800 {lab=phi1eb}
C {lab_pin.sym} 1300 1800 0 1 {name=l105 sig_type=std_logic lab=phi1eb text_size_0=0.2}
T {cmc to its bias in
phi1e} 1152 1838 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=CSP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {sense 300 fF
against cmc
gate cap} 120 1470 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 2240 1400 0 0 {name=CSN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {sense 300 fF
against cmc
gate cap} 2260 1470 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 640 1400 0 0 {name=CRP model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {refresh 220
fF} 660 1450 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 1660 1400 0 0 {name=CRN model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {refresh 220
fF} 1680 1450 0 0 0.2 0.2 {layer=11}
N 40 1100 100 1100 {lab=outp}
N 100 1100 400 1100 {lab=outp}
N 100 1370 100 1100 {lab=outp}
C {lab_pin.sym} 40 1100 0 0 {name=l106 sig_type=std_logic lab=outp}
N 1920 1100 2240 1100 {lab=outn}
N 2240 1100 2300 1100 {lab=outn}
N 2240 1370 2240 1100 {lab=outn}
C {lab_pin.sym} 2300 1100 0 1 {name=l107 sig_type=std_logic lab=outn}
N 880 1100 1140 1100 {lab=vcm}
N 1140 1100 1400 1100 {lab=vcm}
N 1140 1040 1140 1100 {lab=vcm}
N 400 1300 640 1300 {lab=ap}
N 640 1300 880 1300 {lab=ap}
N 640 1370 640 1300 {lab=ap}
N 1400 1300 1660 1300 {lab=an}
N 1660 1300 1920 1300 {lab=an}
N 1660 1370 1660 1300 {lab=an}
N 400 1500 640 1500 {lab=bp}
N 640 1500 880 1500 {lab=bp}
N 640 1430 640 1500 {lab=bp}
N 1400 1500 1660 1500 {lab=bn}
N 1660 1500 1920 1500 {lab=bn}
N 1660 1430 1660 1500 {lab=bn}
N 100 1430 100 1700 {lab=cmc}
N 100 1700 400 1700 {lab=cmc}
N 100 1700 100 1900 {lab=cmc}
N 100 1900 1140 1900 {lab=cmc}
N 1140 1900 2240 1900 {lab=cmc}
N 2240 1900 2240 1700 {lab=cmc}
N 2240 1430 2240 1700 {lab=cmc}
N 2240 1700 1920 1700 {lab=cmc}
N 880 1700 1140 1700 {lab=cmq}
N 1140 1700 1400 1700 {lab=cmq}
C {lab_wire.sym} 540 1300 0 0 {name=l109 sig_type=std_logic lab=ap}
C {lab_wire.sym} 540 1500 0 0 {name=l110 sig_type=std_logic lab=bp}
C {lab_wire.sym} 1780 1300 0 0 {name=l111 sig_type=std_logic lab=an}
C {lab_wire.sym} 1780 1500 0 0 {name=l112 sig_type=std_logic lab=bn}
C {lab_wire.sym} 260 1700 0 0 {name=l113 sig_type=std_logic lab=cmc}
C {lab_wire.sym} 1260 1700 0 0 {name=l114 sig_type=std_logic lab=cmq}
N 2580 1000 8000 1000 {lab=vdd}
C {lab_pin.sym} 2580 1000 0 0 {name=l115 sig_type=std_logic lab=vdd}
N 2580 1860 8000 1860 {lab=vss}
C {lab_pin.sym} 2580 1860 0 0 {name=l116 sig_type=std_logic lab=vss}
T {CMFB bias replica} 2680 880 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1120 0 0 {name=MPE l=0.3u w=12.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 1120 2900 1090 {lab=vdd}
T {1/8 of MP7, width
centres output CM} 2970 1098 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1340 0 0 {name=MXD l=0.15u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1340 0 1 {name=l117 sig_type=std_logic lab=vss text_size_0=0.2}
T {1/8 of MN5C} 2970 1318 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1560 0 0 {name=MX3 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 1560 2900 1590 {lab=vss}
T {1/16 of MN5 same finger} 2970 1538 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1560 0 0 {name=MX4 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3300 1560 3300 1590 {lab=vss}
T {1/16 of MN5 same finger} 3370 1538 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 2700 1150 0 0 {name=CQ model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
T {holds cmq
against T4 and
T5 charge} 2550 1100 0 1 0.2 0.2 {layer=11}
N 2900 1090 2900 1000 {lab=vdd}
N 2700 1120 2700 1000 {lab=vdd}
N 2900 1150 2900 1230 {lab=cmq}
N 2900 1230 2900 1310 {lab=cmq}
N 2860 1120 2860 1200 {lab=cmq}
N 2860 1200 2900 1200 {lab=cmq}
N 2620 1230 2700 1230 {lab=cmq}
N 2700 1230 2900 1230 {lab=cmq}
C {lab_pin.sym} 2620 1230 0 0 {name=l118 sig_type=std_logic lab=cmq}
N 2700 1180 2700 1230 {lab=cmq}
N 2860 1340 2830 1340 {lab=ncas2}
C {lab_pin.sym} 2830 1340 0 0 {name=l119 sig_type=std_logic lab=ncas2}
N 2900 1370 2900 1450 {lab=cmy}
N 2900 1450 2900 1530 {lab=cmy}
N 2900 1450 3300 1450 {lab=cmy}
N 3300 1450 3300 1530 {lab=cmy}
C {lab_wire.sym} 3100 1450 0 0 {name=l120 sig_type=std_logic lab=cmy}
N 2860 1560 2830 1560 {lab=o1a}
C {lab_pin.sym} 2830 1560 0 0 {name=l121 sig_type=std_logic lab=o1a}
N 3260 1560 3230 1560 {lab=o1b}
C {lab_pin.sym} 3230 1560 0 0 {name=l122 sig_type=std_logic lab=o1b}
N 2900 1590 2900 1860 {lab=vss}
N 3300 1590 3300 1860 {lab=vss}
T {first-stage common-mode loop} 3600 880 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 1120 0 1 {name=MPD l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3800 1120 3800 1090 {lab=vdd}
T {1/16 of MP7, first-stage
CM sense} 3730 1098 0 1 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1340 0 0 {name=MXC l=0.15u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1340 0 1 {name=l123 sig_type=std_logic lab=vss text_size_0=0.2}
T {1/16 of MN5C} 3870 1318 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1560 0 0 {name=MX1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3800 1560 3800 1590 {lab=vss}
T {1/32 of MN5 same finger} 3870 1538 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 1560 0 0 {name=MX2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4160 1560 4160 1590 {lab=vss}
T {1/32 of MN5 same finger} 4230 1538 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 1120 0 0 {name=MPQ l=0.3u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4460 1120 4460 1090 {lab=vdd}
T {mirror 3 to 2 sets
replica 21 uA} 4530 1098 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 1560 0 0 {name=MND l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4460 1560 4460 1590 {lab=vss}
T {sink ratio 5} 4530 1538 0 0 0.2 0.2 {layer=11}
N 3800 1090 3800 1000 {lab=vdd}
N 4460 1090 4460 1000 {lab=vdd}
N 3800 1150 3800 1200 {lab=cmp}
N 3800 1200 3800 1310 {lab=cmp}
N 3840 1120 3840 1200 {lab=cmp}
N 3840 1200 3800 1200 {lab=cmp}
N 3840 1120 4420 1120 {lab=cmp}
N 3760 1340 3730 1340 {lab=ncas2}
C {lab_pin.sym} 3730 1340 0 0 {name=l124 sig_type=std_logic lab=ncas2}
N 3800 1370 3800 1450 {lab=cmx}
N 3800 1450 3800 1530 {lab=cmx}
N 3800 1450 4160 1450 {lab=cmx}
N 4160 1450 4160 1530 {lab=cmx}
N 3760 1560 3730 1560 {lab=o1a}
C {lab_pin.sym} 3730 1560 0 0 {name=l125 sig_type=std_logic lab=o1a}
N 4120 1560 4090 1560 {lab=o1b}
C {lab_pin.sym} 4090 1560 0 0 {name=l126 sig_type=std_logic lab=o1b}
N 4460 1150 4460 1480 {lab=ncm}
N 4460 1480 4460 1530 {lab=ncm}
N 4420 1560 4420 1480 {lab=ncm}
N 4420 1480 4460 1480 {lab=ncm}
N 3800 1590 3800 1860 {lab=vss}
N 4160 1590 4160 1860 {lab=vss}
N 4460 1590 4460 1860 {lab=vss}
C {lab_wire.sym} 4150 1120 0 0 {name=l127 sig_type=std_logic lab=cmp}
C {lab_wire.sym} 4000 1450 0 0 {name=l128 sig_type=std_logic lab=cmx}
C {lab_wire.sym} 4460 1330 0 0 {name=l129 sig_type=std_logic lab=ncm}
T {VCMI replica} 4740 880 0 0 0.45 0.45 {}
C {sg13g2_pr/rppd.sym} 5000 1120 0 0 {name=RR1 w=6e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {tail headroom drop at
480 uA} 5070 1098 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/rppd.sym} 5000 1300 0 0 {name=RR2 w=6e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {same drop at 120 uA} 5070 1278 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 1300 0 1 {name=MPS l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5360 1300 0 0 {name=l130 sig_type=std_logic lab=vdd text_size_0=0.2}
T {shorts RR2 when fast} 5450 1330 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 1480 0 0 {name=MPR l=0.15u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5000 1480 5000 1450 {lab=xr}
T {pair density, low Zout
on vcmi} 5070 1458 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 1700 0 0 {name=MNR1 l=0.5u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5000 1700 5000 1730 {lab=vss}
T {replica sink 24x nb, 480
uA fast} 5070 1678 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 4800 1300 0 0 {name=CX model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
T {bypass replica
drop} 4740 1240 0 1 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 4800 1700 0 0 {name=CV model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
T {1 pF local
decoupling} 4740 1640 0 1 0.2 0.2 {layer=11}
N 5000 1090 5000 1000 {lab=vdd}
N 4800 1270 4800 1000 {lab=vdd}
N 5000 1150 5000 1210 {lab=xr1}
N 5000 1210 5000 1270 {lab=xr1}
N 5000 1210 5360 1210 {lab=xr1}
N 5360 1210 5360 1270 {lab=xr1}
N 5000 1330 5000 1390 {lab=xr}
N 5000 1390 5000 1450 {lab=xr}
N 5360 1330 5360 1390 {lab=xr}
N 5360 1390 5000 1390 {lab=xr}
N 4800 1330 4800 1390 {lab=xr}
N 4800 1390 5000 1390 {lab=xr}
N 5400 1300 5430 1300 {lab=fastb}
C {lab_pin.sym} 5430 1300 0 1 {name=l131 sig_type=std_logic lab=fastb}
N 5000 1510 5000 1560 {lab=vcmi}
N 5000 1560 5000 1600 {lab=vcmi}
N 5000 1600 5000 1670 {lab=vcmi}
N 4960 1480 4960 1560 {lab=vcmi}
N 4960 1560 5000 1560 {lab=vcmi}
N 4800 1670 4800 1600 {lab=vcmi}
N 4800 1600 5000 1600 {lab=vcmi}
N 5000 1600 5500 1600 {lab=vcmi}
N 4800 1730 4800 1860 {lab=vss}
N 5000 1730 5000 1860 {lab=vss}
N 4960 1700 4930 1700 {lab=nb}
C {lab_pin.sym} 4930 1700 0 0 {name=l133 sig_type=std_logic lab=nb}
C {lab_wire.sym} 5260 1210 0 0 {name=l134 sig_type=std_logic lab=xr1}
C {lab_wire.sym} 5260 1390 0 0 {name=l135 sig_type=std_logic lab=xr}
T {phase buffers} 5780 880 0 0 0.45 0.45 {}
N 5820 1340 5900 1340 {lab=phi1e}
C {sg13g2_pr/sg13_lv_pmos.sym} 5920 1240 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5940 1240 5940 1210 {lab=vdd}
T {phi1e input, one small
gate} 6010 1218 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 5920 1440 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5940 1440 5940 1470 {lab=vss}
T {phi1e input, one small
gate} 6010 1418 0 0 0.2 0.2 {layer=11}
N 5900 1240 5900 1340 {lab=phi1e}
N 5900 1340 5900 1440 {lab=phi1e}
N 5940 1270 5940 1340 {lab=phi1ei}
N 5940 1340 5940 1410 {lab=phi1ei}
N 5940 1210 5940 1000 {lab=vdd}
N 5940 1470 5940 1860 {lab=vss}
N 5940 1340 6180 1340 {lab=phi1ei}
C {lab_wire.sym} 6060 1340 0 0 {name=l137 sig_type=std_logic lab=phi1ei}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 1240 0 0 {name=MPI4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6220 1240 6220 1210 {lab=vdd}
T {drives 3 TG nmos, 48u} 6290 1218 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 1440 0 0 {name=MNI4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6220 1440 6220 1470 {lab=vss}
T {drives 3 TG nmos, 48u} 6290 1418 0 0 0.2 0.2 {layer=11}
N 6180 1240 6180 1340 {lab=phi1ei}
N 6180 1340 6180 1440 {lab=phi1ei}
N 6220 1270 6220 1340 {lab=phi1ed}
N 6220 1340 6220 1410 {lab=phi1ed}
N 6220 1210 6220 1000 {lab=vdd}
N 6220 1470 6220 1860 {lab=vss}
N 6220 1340 6460 1340 {lab=phi1ed}
C {lab_wire.sym} 6340 1340 0 0 {name=l138 sig_type=std_logic lab=phi1ed}
C {sg13g2_pr/sg13_lv_pmos.sym} 6480 1240 0 0 {name=MPI5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6500 1240 6500 1210 {lab=vdd}
T {drives 3 TG pmos, 96u} 6570 1218 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 1440 0 0 {name=MNI5 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6500 1440 6500 1470 {lab=vss}
T {drives 3 TG pmos, 96u} 6570 1418 0 0 0.2 0.2 {layer=11}
N 6460 1240 6460 1340 {lab=phi1ed}
N 6460 1340 6460 1440 {lab=phi1ed}
N 6500 1270 6500 1340 {lab=phi1eb}
N 6500 1340 6500 1410 {lab=phi1eb}
N 6500 1210 6500 1000 {lab=vdd}
N 6500 1470 6500 1860 {lab=vss}
N 6500 1340 6620 1340 {lab=phi1eb}
C {lab_pin.sym} 6620 1340 0 1 {name=l139 sig_type=std_logic lab=phi1eb}
N 6820 1340 6900 1340 {lab=phi2}
C {sg13g2_pr/sg13_lv_pmos.sym} 6920 1240 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6940 1240 6940 1210 {lab=vdd}
T {phi2 input, one small
gate} 7010 1218 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 6920 1440 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6940 1440 6940 1470 {lab=vss}
T {phi2 input, one small
gate} 7010 1418 0 0 0.2 0.2 {layer=11}
N 6900 1240 6900 1340 {lab=phi2}
N 6900 1340 6900 1440 {lab=phi2}
N 6940 1270 6940 1340 {lab=phi2i}
N 6940 1340 6940 1410 {lab=phi2i}
N 6940 1210 6940 1000 {lab=vdd}
N 6940 1470 6940 1860 {lab=vss}
N 6940 1340 7180 1340 {lab=phi2i}
C {lab_wire.sym} 7060 1340 0 0 {name=l141 sig_type=std_logic lab=phi2i}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1240 0 0 {name=MPI6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 7220 1240 7220 1210 {lab=vdd}
T {drives 112u of gates} 7290 1218 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1440 0 0 {name=MNI6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 7220 1440 7220 1470 {lab=vss}
T {drives 112u of gates} 7290 1418 0 0 0.2 0.2 {layer=11}
N 7180 1240 7180 1340 {lab=phi2i}
N 7180 1340 7180 1440 {lab=phi2i}
N 7220 1270 7220 1340 {lab=phi2d}
N 7220 1340 7220 1410 {lab=phi2d}
N 7220 1210 7220 1000 {lab=vdd}
N 7220 1470 7220 1860 {lab=vss}
N 7220 1340 7460 1340 {lab=phi2d}
C {lab_wire.sym} 7340 1340 0 0 {name=l142 sig_type=std_logic lab=phi2d}
C {sg13g2_pr/sg13_lv_pmos.sym} 7480 1240 0 0 {name=MPI7 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 7500 1240 7500 1210 {lab=vdd}
T {drives 164u of gates} 7570 1218 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 7480 1440 0 0 {name=MNI7 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 7500 1440 7500 1470 {lab=vss}
T {drives 164u of gates} 7570 1418 0 0 0.2 0.2 {layer=11}
N 7460 1240 7460 1340 {lab=phi2d}
N 7460 1340 7460 1440 {lab=phi2d}
N 7500 1270 7500 1340 {lab=phi2b}
N 7500 1340 7500 1410 {lab=phi2b}
N 7500 1210 7500 1000 {lab=vdd}
N 7500 1470 7500 1860 {lab=vss}
N 7500 1340 7620 1340 {lab=phi2b}
C {lab_pin.sym} 7620 1340 0 1 {name=l143 sig_type=std_logic lab=phi2b}
N 7820 1340 7900 1340 {lab=fast}
C {sg13g2_pr/sg13_lv_pmos.sym} 7920 1240 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 7940 1240 7940 1210 {lab=vdd}
T {drives MPS} 8010 1218 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 7920 1440 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 7940 1440 7940 1470 {lab=vss}
T {drives MPS} 8010 1418 0 0 0.2 0.2 {layer=11}
N 7900 1240 7900 1340 {lab=fast}
N 7900 1340 7900 1440 {lab=fast}
N 7940 1270 7940 1340 {lab=fastb}
N 7940 1340 7940 1410 {lab=fastb}
N 7940 1210 7940 1000 {lab=vdd}
N 7940 1470 7940 1860 {lab=vss}
N 7940 1340 8060 1340 {lab=fastb}
C {lab_pin.sym} 8060 1340 0 1 {name=l145 sig_type=std_logic lab=fastb}
