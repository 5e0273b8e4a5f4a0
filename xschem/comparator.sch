v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator} 0 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -840 0 0 {name=p3 lab=strobe}
C {ipin.sym} -300 -810 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -780 0 0 {name=p5 lab=inn}
C {ipin.sym} -300 -750 0 0 {name=p6 lab=refp}
C {ipin.sym} -300 -720 0 0 {name=p7 lab=refn}
C {opin.sym} -300 -690 0 0 {name=p8 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l9 sig_type=std_logic lab=left}
C {lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 -170 0 1 {name=l11 sig_type=std_logic lab=taila}
C {lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {offset sigma below 5 mV} 40 -155 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l13 sig_type=std_logic lab=right}
C {lab_pin.sym} 380 -200 0 0 {name=l14 sig_type=std_logic lab=refp}
C {lab_pin.sym} 420 -170 0 1 {name=l15 sig_type=std_logic lab=taila}
C {lab_pin.sym} 420 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {equal to input pair} 340 -155 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l17 sig_type=std_logic lab=left}
C {lab_pin.sym} 680 -200 0 0 {name=l18 sig_type=std_logic lab=refn}
C {lab_pin.sym} 720 -170 0 1 {name=l19 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 720 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {equal to input pair} 640 -155 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l21 sig_type=std_logic lab=right}
C {lab_pin.sym} 980 -200 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 -170 0 1 {name=l23 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1020 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {offset sigma below 5 mV} 940 -155 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l25 sig_type=std_logic lab=sinka}
C {lab_pin.sym} 230 0 0 0 {name=l26 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 270 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {below the sink: no charge sharing at strobe} 190 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l29 sig_type=std_logic lab=sinkb}
C {lab_pin.sym} 830 0 0 0 {name=l30 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 870 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {below the sink: no charge sharing at strobe} 790 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M39 l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l33 sig_type=std_logic lab=taila}
C {lab_pin.sym} 230 200 0 0 {name=l34 sig_type=std_logic lab=bias}
C {lab_pin.sym} 270 230 0 1 {name=l35 sig_type=std_logic lab=sinka}
C {lab_pin.sym} 270 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {48x bias: 1.7 ns at 1 mV, ss_cold} 190 245 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=M40 l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l37 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 830 200 0 0 {name=l38 sig_type=std_logic lab=bias}
C {lab_pin.sym} 870 230 0 1 {name=l39 sig_type=std_logic lab=sinkb}
C {lab_pin.sym} 870 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {48x bias: 1.7 ns at 1 mV, ss_cold} 790 245 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=M41 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l41 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1230 200 0 0 {name=l42 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1270 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {mirror reference, 1 to 48} 1190 245 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M42 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l45 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1230 0 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {about 1 uA static} 1190 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 200 0 0 {name=M43 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 170 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 200 0 0 {name=l50 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1570 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {sets the bias dip that softens the tail onset} 1490 245 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -450 0 0 {name=M6 l=0.25u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 1 {name=l53 sig_type=std_logic lab=outl}
C {lab_pin.sym} 80 -450 0 0 {name=l54 sig_type=std_logic lab=outr}
C {lab_pin.sym} 120 -420 0 1 {name=l55 sig_type=std_logic lab=left}
C {lab_pin.sym} 120 -450 0 1 {name=l56 sig_type=std_logic lab=vss}
T {latch offset and speed} 40 -405 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -450 0 0 {name=M7 l=0.25u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l57 sig_type=std_logic lab=outr}
C {lab_pin.sym} 380 -450 0 0 {name=l58 sig_type=std_logic lab=outl}
C {lab_pin.sym} 420 -420 0 1 {name=l59 sig_type=std_logic lab=right}
C {lab_pin.sym} 420 -450 0 1 {name=l60 sig_type=std_logic lab=vss}
T {latch offset and speed} 340 -405 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -650 0 0 {name=M8 l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -680 0 1 {name=l61 sig_type=std_logic lab=outl}
C {lab_pin.sym} 80 -650 0 0 {name=l62 sig_type=std_logic lab=outr}
C {lab_pin.sym} 120 -620 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -650 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {latch offset and speed} 40 -605 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -650 0 0 {name=M9 l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -680 0 1 {name=l65 sig_type=std_logic lab=outr}
C {lab_pin.sym} 380 -650 0 0 {name=l66 sig_type=std_logic lab=outl}
C {lab_pin.sym} 420 -620 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -650 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {latch offset and speed} 340 -605 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -650 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -680 0 1 {name=l69 sig_type=std_logic lab=outl}
C {lab_pin.sym} 680 -650 0 0 {name=l70 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 720 -620 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -650 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {reset within 0.5T} 640 -605 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -650 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -680 0 1 {name=l73 sig_type=std_logic lab=outr}
C {lab_pin.sym} 980 -650 0 0 {name=l74 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1020 -620 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -650 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {reset within 0.5T} 940 -605 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=l77 sig_type=std_logic lab=left}
C {lab_pin.sym} 680 -450 0 0 {name=l78 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 720 -420 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -450 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {clears memory of last decision} 640 -405 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -450 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 1 {name=l81 sig_type=std_logic lab=right}
C {lab_pin.sym} 980 -450 0 0 {name=l82 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1020 -420 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -450 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {clears memory of last decision} 940 -405 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -850 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -880 0 1 {name=l85 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1380 -850 0 0 {name=l86 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1420 -820 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -850 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {hysteresis free load} 1340 -805 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -650 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -680 0 1 {name=l89 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1380 -650 0 0 {name=l90 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1420 -620 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -650 0 1 {name=l92 sig_type=std_logic lab=vss}
T {hysteresis free load} 1340 -605 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -850 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -880 0 1 {name=l93 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1680 -850 0 0 {name=l94 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1720 -820 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -850 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {minimum} 1640 -805 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -650 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -680 0 1 {name=l97 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1680 -650 0 0 {name=l98 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1720 -620 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -650 0 1 {name=l100 sig_type=std_logic lab=vss}
T {minimum} 1640 -605 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -850 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -880 0 1 {name=l101 sig_type=std_logic lab=resetp}
C {lab_pin.sym} 1980 -850 0 0 {name=l102 sig_type=std_logic lab=outr}
C {lab_pin.sym} 2020 -820 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -850 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {hysteresis free load} 1940 -805 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -650 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -680 0 1 {name=l105 sig_type=std_logic lab=resetp}
C {lab_pin.sym} 1980 -650 0 0 {name=l106 sig_type=std_logic lab=outr}
C {lab_pin.sym} 2020 -620 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -650 0 1 {name=l108 sig_type=std_logic lab=vss}
T {hysteresis free load} 1940 -605 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -850 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -880 0 1 {name=l109 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 2280 -850 0 0 {name=l110 sig_type=std_logic lab=resetp}
C {lab_pin.sym} 2320 -820 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -850 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {minimum} 2240 -805 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -650 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -680 0 1 {name=l113 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 2280 -650 0 0 {name=l114 sig_type=std_logic lab=resetp}
C {lab_pin.sym} 2320 -620 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -650 0 1 {name=l116 sig_type=std_logic lab=vss}
T {minimum} 2240 -605 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -450 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 1 {name=l117 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -450 0 0 {name=l118 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1420 -420 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -450 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {drives flip-flop D} 1340 -405 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -450 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -480 0 1 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 1680 -450 0 0 {name=l122 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1720 -420 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -450 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {drives flip-flop D} 1640 -405 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -250 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -250 0 0 {name=l126 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1420 -220 0 1 {name=l127 sig_type=std_logic lab=set_stack}
C {lab_pin.sym} 1420 -250 0 1 {name=l128 sig_type=std_logic lab=vss}
T {drives flip-flop D} 1340 -205 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -250 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 1 {name=l129 sig_type=std_logic lab=set_stack}
C {lab_pin.sym} 1680 -250 0 0 {name=l130 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1720 -220 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -250 0 1 {name=l132 sig_type=std_logic lab=vss}
T {drives flip-flop D} 1640 -205 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -450 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 1 {name=l133 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1980 -450 0 0 {name=l134 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 2020 -420 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -450 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {minimum} 1940 -405 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -450 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -480 0 1 {name=l137 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2280 -450 0 0 {name=l138 sig_type=std_logic lab=out}
C {lab_pin.sym} 2320 -420 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -450 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {minimum} 2240 -405 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l141 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1980 -250 0 0 {name=l142 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 2020 -220 0 1 {name=l143 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 2020 -250 0 1 {name=l144 sig_type=std_logic lab=vss}
T {minimum} 1940 -205 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -250 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -280 0 1 {name=l145 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 2280 -250 0 0 {name=l146 sig_type=std_logic lab=out}
C {lab_pin.sym} 2320 -220 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -250 0 1 {name=l148 sig_type=std_logic lab=vss}
T {minimum} 2240 -205 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l149 sig_type=std_logic lab=left}
C {lab_pin.sym} 2600 30 0 1 {name=l150 sig_type=std_logic lab=vss}
T {wire estimate} 2560 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l151 sig_type=std_logic lab=right}
C {lab_pin.sym} 2800 30 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire estimate} 2760 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l153 sig_type=std_logic lab=outl}
C {lab_pin.sym} 3000 30 0 1 {name=l154 sig_type=std_logic lab=vss}
T {wire estimate} 2960 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l155 sig_type=std_logic lab=outr}
C {lab_pin.sym} 3200 30 0 1 {name=l156 sig_type=std_logic lab=vss}
T {wire estimate} 3160 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 1 {name=l157 sig_type=std_logic lab=taila}
C {lab_pin.sym} 3400 30 0 1 {name=l158 sig_type=std_logic lab=vss}
T {wire estimate} 3360 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l159 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 3600 30 0 1 {name=l160 sig_type=std_logic lab=vss}
T {wire estimate} 3560 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l161 sig_type=std_logic lab=out}
C {lab_pin.sym} 3800 30 0 1 {name=l162 sig_type=std_logic lab=vss}
T {wire to flip-flop} 3760 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 4000 0 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 1 {name=l163 sig_type=std_logic lab=outb}
C {lab_pin.sym} 4000 30 0 1 {name=l164 sig_type=std_logic lab=vss}
T {wire estimate} 3960 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 1 {name=l165 sig_type=std_logic lab=sinka}
C {lab_pin.sym} 4200 30 0 1 {name=l166 sig_type=std_logic lab=vss}
T {sink to switch link} 4160 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 4400 0 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 1 {name=l167 sig_type=std_logic lab=sinkb}
C {lab_pin.sym} 4400 30 0 1 {name=l168 sig_type=std_logic lab=vss}
T {sink to switch link} 4360 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 4600 0 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 1 {name=l169 sig_type=std_logic lab=bias}
C {lab_pin.sym} 4600 30 0 1 {name=l170 sig_type=std_logic lab=vss}
T {bias line to both sinks} 4560 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 4800 0 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 1 {name=l171 sig_type=std_logic lab=setp}
C {lab_pin.sym} 4800 30 0 1 {name=l172 sig_type=std_logic lab=vss}
T {wire estimate} 4760 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 5000 0 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 1 {name=l173 sig_type=std_logic lab=resetp}
C {lab_pin.sym} 5000 30 0 1 {name=l174 sig_type=std_logic lab=vss}
T {wire estimate} 4960 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 5200 0 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 1 {name=l175 sig_type=std_logic lab=setn}
C {lab_pin.sym} 5200 30 0 1 {name=l176 sig_type=std_logic lab=vss}
T {wire to latch gates} 5160 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 5400 0 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5400 -30 0 1 {name=l177 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 5400 30 0 1 {name=l178 sig_type=std_logic lab=vss}
T {wire to latch gates} 5360 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 5600 0 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5600 -30 0 1 {name=l179 sig_type=std_logic lab=set_stack}
C {lab_pin.sym} 5600 30 0 1 {name=l180 sig_type=std_logic lab=vss}
T {stack node estimate} 5560 45 0 0 0.2 0.2 {layer=11}
C {sg13g2_pr/cap_cpara.sym} 5800 0 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5800 -30 0 1 {name=l181 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 5800 30 0 1 {name=l182 sig_type=std_logic lab=vss}
T {stack node estimate} 5760 45 0 0 0.2 0.2 {layer=11}
