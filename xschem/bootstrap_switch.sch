v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped input switch} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 130 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 160 0 0 {name=p3 lab=phi1}
C {iopin.sym} -300 190 0 0 {name=p4 lab=vin}
C {iopin.sym} -300 220 0 0 {name=p5 lab=b0}
C {iopin.sym} -300 250 0 0 {name=p6 lab=b1}
C {iopin.sym} -300 280 0 0 {name=p7 lab=b2}
C {iopin.sym} -300 310 0 0 {name=p8 lab=b3a}
C {iopin.sym} -300 340 0 0 {name=p9 lab=b3b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNclock l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {phi1 complement} 120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 100 0 0 {name=MPclock l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 100 0 0 {name=l6 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 580 130 0 1 {name=l7 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 580 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {phi1 complement} 480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 0 {name=MNhelper l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l9 sig_type=std_logic lab=helper_gate}
C {lab_pin.sym} 900 100 0 0 {name=l10 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 940 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives 24 um of pmos gate in 0.2 ns} 840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 100 0 0 {name=MPhelper l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l14 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1300 130 0 1 {name=l15 sig_type=std_logic lab=helper_gate}
C {lab_pin.sym} 1300 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {drives 24 um of pmos gate in 0.2 ns} 1200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 100 0 0 {name=MNdelay1 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 70 0 1 {name=l17 sig_type=std_logic lab=bottom_delay}
C {lab_pin.sym} 1620 100 0 0 {name=l18 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1660 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {delays Mbottom release until Minput conducts} 1560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=MPdelay1 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 100 0 0 {name=l22 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 2020 130 0 1 {name=l23 sig_type=std_logic lab=bottom_delay}
C {lab_pin.sym} 2020 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {delays Mbottom release until Minput conducts} 1920 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 100 0 0 {name=MNdelay2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 70 0 1 {name=l25 sig_type=std_logic lab=bottom_gate}
C {lab_pin.sym} 2340 100 0 0 {name=l26 sig_type=std_logic lab=bottom_delay}
C {lab_pin.sym} 2380 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {drives Mbottom} 2280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 100 0 0 {name=MPdelay2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 70 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 100 0 0 {name=l30 sig_type=std_logic lab=bottom_delay}
C {lab_pin.sym} 2740 130 0 1 {name=l31 sig_type=std_logic lab=bottom_gate}
C {lab_pin.sym} 2740 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drives Mbottom} 2640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=Cboost model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 330 0 1 {name=l33 sig_type=std_logic lab=boost_top}
C {lab_pin.sym} 200 390 0 1 {name=l34 sig_type=std_logic lab=boost_bottom}
T {boost cap 1 pF about 10x gate load} 120 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 360 0 0 {name=Mcharge l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 1 {name=l35 sig_type=std_logic lab=boost_top}
C {lab_pin.sym} 540 360 0 0 {name=l36 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 390 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 360 0 1 {name=l38 sig_type=std_logic lab=boost_top}
T {recharges Cboost in hold, off when gate is boosted} 480 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 360 0 0 {name=Mbottom l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 330 0 1 {name=l39 sig_type=std_logic lab=boost_bottom}
C {lab_pin.sym} 900 360 0 0 {name=l40 sig_type=std_logic lab=bottom_gate}
C {lab_pin.sym} 940 390 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 360 0 1 {name=l42 sig_type=std_logic lab=vss}
T {grounds Cboost bottom in hold} 840 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=Minput l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 1 {name=l43 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1260 360 0 0 {name=l44 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1300 390 0 1 {name=l45 sig_type=std_logic lab=boost_bottom}
C {lab_pin.sym} 1300 360 0 1 {name=l46 sig_type=std_logic lab=vss}
T {lifts Cboost bottom to vin} 1200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 360 0 0 {name=Mtop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 330 0 1 {name=l47 sig_type=std_logic lab=boost_top}
C {lab_pin.sym} 1620 360 0 0 {name=l48 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1660 390 0 1 {name=l49 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1660 360 0 1 {name=l50 sig_type=std_logic lab=boost_top}
T {connects Cboost to gate, 100 ps rise} 1560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=Mfollow l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l51 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1980 360 0 0 {name=l52 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2020 390 0 1 {name=l53 sig_type=std_logic lab=boost_bottom}
C {lab_pin.sym} 2020 360 0 1 {name=l54 sig_type=std_logic lab=vss}
T {weak hold of Mtop gate at vin, loses to Mrelease} 1920 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 360 0 0 {name=Mkick l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 330 0 1 {name=l55 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 2340 360 0 0 {name=l56 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2380 390 0 1 {name=l57 sig_type=std_logic lab=boost_bottom}
C {lab_pin.sym} 2380 360 0 1 {name=l58 sig_type=std_logic lab=vss}
T {starts Mtop turn on} 2280 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 360 0 0 {name=Mrelease l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 330 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 360 0 0 {name=l60 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2740 390 0 1 {name=l61 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 2740 360 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {turns Mtop off before gate discharge} 2640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=Mcascode l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l63 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 620 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 650 0 1 {name=l65 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 220 620 0 1 {name=l66 sig_type=std_logic lab=discharge}
T {shields Mdischarge, 4x Mdischarge keeps own Vds < vdd} 120 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 620 0 0 {name=Mdischarge l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 590 0 1 {name=l67 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 540 620 0 0 {name=l68 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 580 650 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 620 0 1 {name=l70 sig_type=std_logic lab=vss}
T {slow gate fall keeps Mcascode Vds low} 480 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 620 0 0 {name=Mprecharge l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 590 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 620 0 0 {name=l72 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 940 650 0 1 {name=l73 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 940 620 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {parks discharge node at vdd while tracking, 1u for the well capacitance} 840 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=Msw_b0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l75 sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 880 0 0 {name=l76 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 910 0 1 {name=l77 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 880 0 1 {name=l78 sig_type=std_logic lab=vss}
T {2 of 8 units for 500 fF, total Ron < 50 ohm} 120 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 880 0 0 {name=Msw_b1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 850 0 1 {name=l79 sig_type=std_logic lab=vin}
C {lab_pin.sym} 540 880 0 0 {name=l80 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 910 0 1 {name=l81 sig_type=std_logic lab=b1}
C {lab_pin.sym} 580 880 0 1 {name=l82 sig_type=std_logic lab=vss}
T {2 of 8 units for 500 fF, total Ron < 50 ohm} 480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 880 0 0 {name=Msw_b2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 850 0 1 {name=l83 sig_type=std_logic lab=vin}
C {lab_pin.sym} 900 880 0 0 {name=l84 sig_type=std_logic lab=gate}
C {lab_pin.sym} 940 910 0 1 {name=l85 sig_type=std_logic lab=b2}
C {lab_pin.sym} 940 880 0 1 {name=l86 sig_type=std_logic lab=vss}
T {2 of 8 units for 500 fF, total Ron < 50 ohm} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 880 0 0 {name=Msw_b3a l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l87 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1260 880 0 0 {name=l88 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1300 910 0 1 {name=l89 sig_type=std_logic lab=b3a}
C {lab_pin.sym} 1300 880 0 1 {name=l90 sig_type=std_logic lab=vss}
T {1 of 8 units for 250 fF, total Ron < 50 ohm} 1200 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 880 0 0 {name=Msw_b3b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 850 0 1 {name=l91 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1620 880 0 0 {name=l92 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1660 910 0 1 {name=l93 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 1660 880 0 1 {name=l94 sig_type=std_logic lab=vss}
T {1 of 8 units for 250 fF, total Ron < 50 ohm} 1560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1140 0 0 {name=Mhelp_b0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l95 sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 1140 0 0 {name=l96 sig_type=std_logic lab=helper_gate}
C {lab_pin.sym} 220 1170 0 1 {name=l97 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 1140 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {cancels body effect, Ron spread 1.3 pct at tt, 8.9 at ss_cold} 120 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1140 0 0 {name=Mhelp_b1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1110 0 1 {name=l99 sig_type=std_logic lab=vin}
C {lab_pin.sym} 540 1140 0 0 {name=l100 sig_type=std_logic lab=helper_gate}
C {lab_pin.sym} 580 1170 0 1 {name=l101 sig_type=std_logic lab=b1}
C {lab_pin.sym} 580 1140 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {cancels body effect, Ron spread 1.3 pct at tt, 8.9 at ss_cold} 480 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1140 0 0 {name=Mhelp_b2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1110 0 1 {name=l103 sig_type=std_logic lab=vin}
C {lab_pin.sym} 900 1140 0 0 {name=l104 sig_type=std_logic lab=helper_gate}
C {lab_pin.sym} 940 1170 0 1 {name=l105 sig_type=std_logic lab=b2}
C {lab_pin.sym} 940 1140 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {cancels body effect, Ron spread 1.3 pct at tt, 8.9 at ss_cold} 840 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1140 0 0 {name=Mhelp_b3a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1110 0 1 {name=l107 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1260 1140 0 0 {name=l108 sig_type=std_logic lab=helper_gate}
C {lab_pin.sym} 1300 1170 0 1 {name=l109 sig_type=std_logic lab=b3a}
C {lab_pin.sym} 1300 1140 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {cancels body effect, Ron spread 1.3 pct at tt, 8.9 at ss_cold} 1200 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1140 0 0 {name=Mhelp_b3b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1110 0 1 {name=l111 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1620 1140 0 0 {name=l112 sig_type=std_logic lab=helper_gate}
C {lab_pin.sym} 1660 1170 0 1 {name=l113 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 1660 1140 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {cancels body effect, Ron spread 1.3 pct at tt, 8.9 at ss_cold} 1560 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=Cwire_gate model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1370 0 1 {name=l115 sig_type=std_logic lab=gate}
C {lab_pin.sym} 200 1430 0 1 {name=l116 sig_type=std_logic lab=vss}
T {boosted gate wire} 120 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1400 0 0 {name=Cwire_clock model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 1370 0 1 {name=l117 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 560 1430 0 1 {name=l118 sig_type=std_logic lab=vss}
T {clock wire} 480 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 1400 0 0 {name=Cwire_helper model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l119 sig_type=std_logic lab=helper_gate}
C {lab_pin.sym} 920 1430 0 1 {name=l120 sig_type=std_logic lab=vss}
T {helper gate wire} 840 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1650 0 0 {name=CW_boost_top model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1620 0 1 {name=l121 lab=boost_top}
C {lab_pin.sym} 0 1680 0 1 {name=l122 lab=vss}
T {wire estimate} -40 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1650 0 0 {name=CW_boost_bottom model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 1620 0 1 {name=l123 lab=boost_bottom}
C {lab_pin.sym} 320 1680 0 1 {name=l124 lab=vss}
T {wire estimate} 280 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1650 0 0 {name=CW_pass_gate model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 1620 0 1 {name=l125 lab=pass_gate}
C {lab_pin.sym} 640 1680 0 1 {name=l126 lab=vss}
T {wire estimate} 600 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1650 0 0 {name=CW_discharge model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1620 0 1 {name=l127 lab=discharge}
C {lab_pin.sym} 960 1680 0 1 {name=l128 lab=vss}
T {wire estimate} 920 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1650 0 0 {name=CW_bottom_delay model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 1620 0 1 {name=l129 lab=bottom_delay}
C {lab_pin.sym} 1280 1680 0 1 {name=l130 lab=vss}
T {wire estimate} 1240 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1650 0 0 {name=CW_bottom_gate model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1620 0 1 {name=l131 lab=bottom_gate}
C {lab_pin.sym} 1600 1680 0 1 {name=l132 lab=vss}
T {wire estimate} 1560 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1920 1650 0 0 {name=Dcascode_well model=isolbox l=4.7u w=7.3u spiceprefix=X}
C {lab_pin.sym} 1920 1590 0 1 {name=l133 lab=discharge}
C {lab_pin.sym} 1920 1650 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1920 1710 0 1 {name=l135 lab=vss}
T {isolated p-well holds Mcascode drain to bulk below 1.6 V} 1840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1650 0 0 {name=CW_well_tap model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2440 1620 0 1 {name=l136 lab=discharge}
C {lab_pin.sym} 2440 1680 0 1 {name=l137 lab=vss}
T {wire estimate} 2400 1700 0 0 0.2 0.2 {}
