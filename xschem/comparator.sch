v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1600 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1600 280 0 1 {name=p2 lab=vss}
C {ipin.sym} -1250 -440 0 0 {name=p3 lab=strobe}
C {ipin.sym} -1250 -180 0 0 {name=p4 lab=inp}
C {ipin.sym} -1250 -320 0 0 {name=p5 lab=inn}
C {ipin.sym} -1250 -360 0 0 {name=p6 lab=refp}
C {ipin.sym} -1250 -400 0 0 {name=p7 lab=refn}
C {opin.sym} 2760 -480 0 0 {name=p8 lab=out}
N -1600 -640 1000 -640 {lab=vdd}
N -1600 280 1000 280 {lab=vss}
T {bias} -1480 -760 0 0 0.4 0.4 {}
N -1400 -180 -1400 -210 {lab=vdd}
T {about 1 uA static} -1330 -202 0 0 0.2 0.2 {layer=11}
N -1400 -210 -1400 -640 {lab=vdd}
C {lab_pin.sym} -1440 -180 0 0 {name=l3 sig_type=std_logic lab=vss text_size_0=0.2}
N -1400 20 -1400 50 {lab=vss}
T {mirror reference, 1 to
48} -1470 -2 0 1 0.2 0.2 {layer=11}
N -1400 -150 -1400 -10 {lab=bias}
N -1360 20 -1360 -80 {lab=bias}
N -1360 -80 -1400 -80 {lab=bias}
N -1400 50 -1400 280 {lab=vss}
T {sets the bias dip that
softens the tail onset} -1030 158 0 0 0.2 0.2 {layer=11}
N -1100 150 -1100 180 {lab=vss}
N -1100 180 -1100 210 {lab=vss}
N -1100 210 -1100 280 {lab=vss}
N -1360 20 -1140 20 {lab=bias}
N -1140 20 -600 20 {lab=bias}
N -1140 20 -1140 180 {lab=bias}
T {StrongARM latch} -1060 -760 0 0 0.4 0.4 {}
N -1000 -540 -1000 -570 {lab=vdd}
T {clears memory of last
decision} -930 -562 0 0 0.2 0.2 {layer=11}
N -1000 -570 -1000 -640 {lab=vdd}
N -1040 -540 -1070 -540 {lab=strobe}
C {lab_pin.sym} -1070 -540 0 0 {name=l9 sig_type=std_logic lab=strobe}
N -720 -540 -720 -570 {lab=vdd}
T {reset within 0.5T} -650 -562 0 0 0.2 0.2 {layer=11}
N -720 -570 -720 -640 {lab=vdd}
N -760 -540 -790 -540 {lab=strobe}
C {lab_pin.sym} -790 -540 0 0 {name=l10 sig_type=std_logic lab=strobe}
N 720 -540 720 -570 {lab=vdd}
T {reset within 0.5T} 650 -562 0 1 0.2 0.2 {layer=11}
N 720 -570 720 -640 {lab=vdd}
N 760 -540 790 -540 {lab=strobe}
C {lab_pin.sym} 790 -540 0 1 {name=l11 sig_type=std_logic lab=strobe}
N 1000 -540 1000 -570 {lab=vdd}
T {clears memory of last
decision} 930 -562 0 1 0.2 0.2 {layer=11}
N 1000 -570 1000 -640 {lab=vdd}
N 1040 -540 1070 -540 {lab=strobe}
C {lab_pin.sym} 1070 -540 0 1 {name=l12 sig_type=std_logic lab=strobe}
N -300 -540 -300 -570 {lab=vdd}
T {latch offset and speed} -370 -562 0 1 0.2 0.2 {layer=11}
C {lab_pin.sym} -300 -380 0 0 {name=l13 sig_type=std_logic lab=vss text_size_0=0.2}
T {latch offset and speed} -370 -402 0 1 0.2 0.2 {layer=11}
N 300 -540 300 -570 {lab=vdd}
T {latch offset and speed} 370 -562 0 0 0.2 0.2 {layer=11}
C {lab_pin.sym} 300 -380 0 1 {name=l14 sig_type=std_logic lab=vss text_size_0=0.2}
T {latch offset and speed} 370 -402 0 0 0.2 0.2 {layer=11}
N -300 -570 -300 -640 {lab=vdd}
N 300 -570 300 -640 {lab=vdd}
N -300 -510 -300 -410 {lab=outl}
N 300 -510 300 -410 {lab=outr}
N -260 -540 -260 -380 {lab=outr}
N 260 -540 260 -380 {lab=outl}
N -720 -510 -720 -470 {lab=outl}
N -720 -470 -300 -470 {lab=outl}
N -300 -470 260 -470 {lab=outl}
N 720 -510 720 -450 {lab=outr}
N 720 -450 300 -450 {lab=outr}
N 300 -450 -260 -450 {lab=outr}
T {input and reference pairs} -1060 -240 0 0 0.4 0.4 {}
C {lab_pin.sym} -720 -180 0 1 {name=l15 sig_type=std_logic lab=vss text_size_0=0.2}
T {offset sigma below 5 mV} -650 -202 0 0 0.2 0.2 {layer=11}
C {lab_pin.sym} -300 -180 0 1 {name=l16 sig_type=std_logic lab=vss text_size_0=0.2}
T {equal to input pair} -230 -202 0 0 0.2 0.2 {layer=11}
C {lab_pin.sym} 300 -180 0 0 {name=l17 sig_type=std_logic lab=vss text_size_0=0.2}
T {equal to input pair} 230 -202 0 1 0.2 0.2 {layer=11}
C {lab_pin.sym} 720 -180 0 0 {name=l18 sig_type=std_logic lab=vss text_size_0=0.2}
T {offset sigma below 5 mV} 650 -202 0 1 0.2 0.2 {layer=11}
N -1250 -180 -760 -180 {lab=inp}
C {lab_pin.sym} -340 -180 0 0 {name=l19 sig_type=std_logic lab=refn}
C {lab_pin.sym} 340 -180 0 1 {name=l20 sig_type=std_logic lab=refp}
C {lab_pin.sym} 760 -180 0 1 {name=l21 sig_type=std_logic lab=inn}
N -1000 -510 -1000 -280 {lab=left}
N -1000 -280 -300 -280 {lab=left}
N -720 -210 -720 -280 {lab=left}
N -300 -350 -300 -210 {lab=left}
N 1000 -510 1000 -280 {lab=right}
N 1000 -280 300 -280 {lab=right}
N 720 -210 720 -280 {lab=right}
N 300 -350 300 -210 {lab=right}
N -720 -150 -720 -120 {lab=taila}
N -720 -120 300 -120 {lab=taila}
N 300 -150 300 -120 {lab=taila}
N -300 -150 -300 -100 {lab=tailb}
N -300 -100 720 -100 {lab=tailb}
N 720 -150 720 -100 {lab=tailb}
C {lab_pin.sym} -560 20 0 1 {name=l22 sig_type=std_logic lab=vss text_size_0=0.2}
T {48x bias: 1.7 ns at 1
mV, ss_cold} -490 -2 0 0 0.2 0.2 {layer=11}
N -560 180 -560 210 {lab=vss}
T {below the sink: no
charge sharing at strobe} -490 158 0 0 0.2 0.2 {layer=11}
C {lab_pin.sym} 560 20 0 0 {name=l23 sig_type=std_logic lab=vss text_size_0=0.2}
T {48x bias: 1.7 ns at 1
mV, ss_cold} 490 -2 0 1 0.2 0.2 {layer=11}
N 560 180 560 210 {lab=vss}
T {below the sink: no
charge sharing at strobe} 490 158 0 1 0.2 0.2 {layer=11}
N -560 -10 -560 -120 {lab=taila}
N 560 -10 560 -100 {lab=tailb}
N -560 50 -560 150 {lab=sinka}
N 560 50 560 150 {lab=sinkb}
N -560 210 -560 280 {lab=vss}
N 560 210 560 280 {lab=vss}
N -600 180 -630 180 {lab=strobe}
C {lab_pin.sym} -630 180 0 0 {name=l24 sig_type=std_logic lab=strobe}
N 600 180 630 180 {lab=strobe}
C {lab_pin.sym} 630 180 0 1 {name=l25 sig_type=std_logic lab=strobe}
N 600 20 630 20 {lab=bias}
C {lab_pin.sym} 630 20 0 1 {name=l26 sig_type=std_logic lab=bias}
T {inverters} 1300 -760 0 0 0.4 0.4 {}
N 1400 -540 1400 -570 {lab=vdd}
T {hysteresis free load} 1470 -562 0 0 0.2 0.2 {layer=11}
N 1400 -380 1400 -350 {lab=vss}
T {hysteresis free load} 1470 -402 0 0 0.2 0.2 {layer=11}
N 1400 -510 1400 -410 {lab=setp}
N 1360 -540 1360 -380 {lab=outl}
N 1360 -460 1320 -460 {lab=outl}
C {lab_pin.sym} 1320 -460 0 0 {name=l27 sig_type=std_logic lab=outl}
N 1400 -570 1400 -640 {lab=vdd}
N 1400 -350 1400 -150 {lab=vss}
N 1680 -540 1680 -570 {lab=vdd}
T {minimum} 1750 -562 0 0 0.2 0.2 {layer=11}
N 1680 -380 1680 -350 {lab=vss}
T {minimum} 1750 -402 0 0 0.2 0.2 {layer=11}
N 1680 -510 1680 -410 {lab=setn}
N 1640 -540 1640 -380 {lab=setp}
N 1680 -570 1680 -640 {lab=vdd}
N 1680 -350 1680 -150 {lab=vss}
N 1400 -30 1400 -60 {lab=vdd}
T {hysteresis free load} 1470 -52 0 0 0.2 0.2 {layer=11}
N 1400 100 1400 130 {lab=vss}
T {hysteresis free load} 1470 78 0 0 0.2 0.2 {layer=11}
N 1400 0 1400 70 {lab=resetp}
N 1360 -30 1360 100 {lab=outr}
N 1360 35 1320 35 {lab=outr}
C {lab_pin.sym} 1320 35 0 0 {name=l28 sig_type=std_logic lab=outr}
N 1400 -60 1400 -110 {lab=vdd}
N 1400 130 1400 280 {lab=vss}
N 1680 -30 1680 -60 {lab=vdd}
T {minimum} 1750 -52 0 0 0.2 0.2 {layer=11}
N 1680 100 1680 130 {lab=vss}
T {minimum} 1750 78 0 0 0.2 0.2 {layer=11}
N 1680 0 1680 70 {lab=resetn}
N 1640 -30 1640 100 {lab=resetp}
N 1680 -60 1680 -110 {lab=vdd}
N 1680 130 1680 280 {lab=vss}
N 1400 -460 1640 -460 {lab=setp}
N 1400 35 1640 35 {lab=resetp}
N 1680 -460 1920 -460 {lab=setn}
N 1680 35 1920 35 {lab=resetn}
T {SR latch} 1900 -760 0 0 0.4 0.4 {}
N 1960 -540 1960 -570 {lab=vdd}
T {drives flip-flop D} 2030 -562 0 0 0.2 0.2 {layer=11}
C {lab_pin.sym} 1960 -380 0 1 {name=l29 sig_type=std_logic lab=vss text_size_0=0.2}
T {drives flip-flop D} 2030 -402 0 0 0.2 0.2 {layer=11}
N 1960 -220 1960 -190 {lab=vss}
T {drives flip-flop D} 1890 -242 0 1 0.2 0.2 {layer=11}
N 2400 -540 2400 -570 {lab=vdd}
T {drives flip-flop D} 2330 -562 0 1 0.2 0.2 {layer=11}
N 1960 -30 1960 -60 {lab=vdd}
T {minimum} 2030 -52 0 0 0.2 0.2 {layer=11}
C {lab_pin.sym} 1960 100 0 1 {name=l30 sig_type=std_logic lab=vss text_size_0=0.2}
T {minimum} 2030 78 0 0 0.2 0.2 {layer=11}
N 1960 230 1960 260 {lab=vss}
T {minimum} 1890 208 0 1 0.2 0.2 {layer=11}
N 2400 -30 2400 -60 {lab=vdd}
T {minimum} 2330 -52 0 1 0.2 0.2 {layer=11}
N 1920 -540 1920 -380 {lab=setn}
N 1920 -30 1920 100 {lab=resetn}
N 1960 -510 1960 -410 {lab=out}
N 2400 -510 2400 -480 {lab=out}
N 2400 -480 1960 -480 {lab=out}
N 1960 -350 1960 -250 {lab=set_stack}
N 1960 0 1960 70 {lab=outb}
N 2400 0 2400 30 {lab=outb}
N 2400 30 1960 30 {lab=outb}
N 1960 130 1960 200 {lab=reset_stack}
N 1960 -570 1960 -640 {lab=vdd}
N 2400 -570 2400 -640 {lab=vdd}
N 1960 -60 1960 -110 {lab=vdd}
N 2400 -60 2400 -110 {lab=vdd}
N 1960 -190 1960 -150 {lab=vss}
N 1960 260 1960 280 {lab=vss}
N 2400 30 2520 30 {lab=outb}
N 2520 30 2520 -540 {lab=outb}
N 2520 -540 2440 -540 {lab=outb}
N 2000 -220 2520 -220 {lab=outb}
N 2400 -480 2640 -480 {lab=out}
N 2640 -480 2760 -480 {lab=out}
N 2640 -480 2640 -30 {lab=out}
N 2640 -30 2640 230 {lab=out}
N 2640 230 2000 230 {lab=out}
N 2440 -30 2640 -30 {lab=out}
N 1380 -110 2400 -110 {lab=vdd}
C {lab_pin.sym} 1380 -110 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 1380 -150 2400 -150 {lab=vss}
C {lab_pin.sym} 1380 -150 0 0 {name=l33 sig_type=std_logic lab=vss}
N 1000 -640 2400 -640 {lab=vdd}
N 1000 280 2400 280 {lab=vss}
T {estimated wire loads} -1560 400 0 0 0.4 0.4 {}
T {wire estimate} -1440 510 0 0 0.2 0.2 {layer=11}
N -1500 500 -1500 470 {lab=left}
C {lab_pin.sym} -1500 470 1 0 {name=l34 sig_type=std_logic lab=left}
N -1500 560 -1500 600 {lab=vss}
T {wire estimate} -1240 510 0 0 0.2 0.2 {layer=11}
N -1300 500 -1300 470 {lab=right}
C {lab_pin.sym} -1300 470 1 0 {name=l35 sig_type=std_logic lab=right}
N -1300 560 -1300 600 {lab=vss}
T {wire estimate} -1040 510 0 0 0.2 0.2 {layer=11}
N -1100 500 -1100 470 {lab=outl}
C {lab_pin.sym} -1100 470 1 0 {name=l36 sig_type=std_logic lab=outl}
N -1100 560 -1100 600 {lab=vss}
T {wire estimate} -840 510 0 0 0.2 0.2 {layer=11}
N -900 500 -900 470 {lab=outr}
C {lab_pin.sym} -900 470 1 0 {name=l37 sig_type=std_logic lab=outr}
N -900 560 -900 600 {lab=vss}
T {wire estimate} -640 510 0 0 0.2 0.2 {layer=11}
N -700 500 -700 470 {lab=taila}
C {lab_pin.sym} -700 470 1 0 {name=l38 sig_type=std_logic lab=taila}
N -700 560 -700 600 {lab=vss}
T {wire estimate} -440 510 0 0 0.2 0.2 {layer=11}
N -500 500 -500 470 {lab=tailb}
C {lab_pin.sym} -500 470 1 0 {name=l39 sig_type=std_logic lab=tailb}
N -500 560 -500 600 {lab=vss}
T {wire to flip-
flop} -240 510 0 0 0.2 0.2 {layer=11}
N -300 500 -300 470 {lab=out}
C {lab_pin.sym} -300 470 1 0 {name=l40 sig_type=std_logic lab=out}
N -300 560 -300 600 {lab=vss}
T {wire estimate} -40 510 0 0 0.2 0.2 {layer=11}
N -100 500 -100 470 {lab=outb}
C {lab_pin.sym} -100 470 1 0 {name=l41 sig_type=std_logic lab=outb}
N -100 560 -100 600 {lab=vss}
T {sink to switch
link} 160 510 0 0 0.2 0.2 {layer=11}
N 100 500 100 470 {lab=sinka}
C {lab_pin.sym} 100 470 1 0 {name=l42 sig_type=std_logic lab=sinka}
N 100 560 100 600 {lab=vss}
T {sink to switch
link} 360 510 0 0 0.2 0.2 {layer=11}
N 300 500 300 470 {lab=sinkb}
C {lab_pin.sym} 300 470 1 0 {name=l43 sig_type=std_logic lab=sinkb}
N 300 560 300 600 {lab=vss}
T {bias line to
both sinks} 560 510 0 0 0.2 0.2 {layer=11}
N 500 500 500 470 {lab=bias}
C {lab_pin.sym} 500 470 1 0 {name=l44 sig_type=std_logic lab=bias}
N 500 560 500 600 {lab=vss}
T {wire estimate} 760 510 0 0 0.2 0.2 {layer=11}
N 700 500 700 470 {lab=setp}
C {lab_pin.sym} 700 470 1 0 {name=l45 sig_type=std_logic lab=setp}
N 700 560 700 600 {lab=vss}
T {wire estimate} 960 510 0 0 0.2 0.2 {layer=11}
N 900 500 900 470 {lab=resetp}
C {lab_pin.sym} 900 470 1 0 {name=l46 sig_type=std_logic lab=resetp}
N 900 560 900 600 {lab=vss}
T {wire to latch
gates} 1160 510 0 0 0.2 0.2 {layer=11}
N 1100 500 1100 470 {lab=setn}
C {lab_pin.sym} 1100 470 1 0 {name=l47 sig_type=std_logic lab=setn}
N 1100 560 1100 600 {lab=vss}
T {wire to latch
gates} 1360 510 0 0 0.2 0.2 {layer=11}
N 1300 500 1300 470 {lab=resetn}
C {lab_pin.sym} 1300 470 1 0 {name=l48 sig_type=std_logic lab=resetn}
N 1300 560 1300 600 {lab=vss}
T {stack node
estimate} 1560 510 0 0 0.2 0.2 {layer=11}
N 1500 500 1500 470 {lab=set_stack}
C {lab_pin.sym} 1500 470 1 0 {name=l49 sig_type=std_logic lab=set_stack}
N 1500 560 1500 600 {lab=vss}
T {stack node
estimate} 1760 510 0 0 0.2 0.2 {layer=11}
N 1700 500 1700 470 {lab=reset_stack}
C {lab_pin.sym} 1700 470 1 0 {name=l50 sig_type=std_logic lab=reset_stack}
N 1700 560 1700 600 {lab=vss}
N -1500 600 1700 600 {lab=vss}
C {lab_pin.sym} -1500 600 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_wire.sym} -900 20 0 0 {name=l52 sig_type=std_logic lab=bias}
C {lab_wire.sym} -500 -470 0 0 {name=l53 sig_type=std_logic lab=outl}
C {lab_wire.sym} 500 -450 0 0 {name=l54 sig_type=std_logic lab=outr}
C {lab_wire.sym} -850 -280 0 0 {name=l55 sig_type=std_logic lab=left}
C {lab_wire.sym} 850 -280 0 0 {name=l56 sig_type=std_logic lab=right}
C {lab_wire.sym} -650 -120 0 0 {name=l57 sig_type=std_logic lab=taila}
C {lab_wire.sym} 640 -100 0 0 {name=l58 sig_type=std_logic lab=tailb}
C {lab_wire.sym} -560 100 0 0 {name=l59 sig_type=std_logic lab=sinka}
C {lab_wire.sym} 560 100 0 0 {name=l60 sig_type=std_logic lab=sinkb}
C {lab_wire.sym} 1520 -460 0 0 {name=l61 sig_type=std_logic lab=setp}
C {lab_wire.sym} 1800 -460 0 0 {name=l62 sig_type=std_logic lab=setn}
C {lab_wire.sym} 1520 35 0 0 {name=l63 sig_type=std_logic lab=resetp}
C {lab_wire.sym} 1800 35 0 0 {name=l64 sig_type=std_logic lab=resetn}
C {lab_wire.sym} 1960 -300 0 0 {name=l65 sig_type=std_logic lab=set_stack}
C {lab_wire.sym} 1960 165 0 0 {name=l66 sig_type=std_logic lab=reset_stack}
C {lab_wire.sym} 2460 30 0 0 {name=l67 sig_type=std_logic lab=outb}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -180 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -180 0 1 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -180 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -180 0 1 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 180 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 180 0 1 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 20 0 0 {name=M39 l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 20 0 1 {name=M40 l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 20 0 1 {name=M41 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 -180 2 1 {name=M42 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 180 0 0 {name=M43 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -380 0 1 {name=M6 l=0.25u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -380 0 0 {name=M7 l=0.25u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -540 2 0 {name=M8 l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -540 2 1 {name=M9 l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -540 2 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -540 2 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -540 2 1 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -540 2 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -540 2 1 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -380 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -540 2 1 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -380 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -30 2 1 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -30 2 1 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -540 2 1 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -540 2 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -380 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -220 0 1 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -30 2 1 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -30 2 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 230 0 1 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1500 530 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1300 530 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1100 530 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -900 530 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -700 530 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -500 530 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 530 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -100 530 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 530 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 530 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 530 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 530 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 530 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 530 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 530 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 530 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 530 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
