v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cs and Cf of both sides from 250 fF cap_cmim units (12.86 um square), top plate on the summing node} 40 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -800 0 0 {name=Cp0_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -830 0 0 {name=lCp0_0t lab=xp}
C {lab_pin.sym} 100 -770 0 0 {name=lCp0_0b lab=sp0}
T {250 fF segment unit} 115 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 -800 0 0 {name=Cp0_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -830 0 0 {name=lCp0_1t lab=xp}
C {lab_pin.sym} 240 -770 0 0 {name=lCp0_1b lab=sp0}
T {250 fF segment unit} 255 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 -800 0 0 {name=Cp1_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -830 0 0 {name=lCp1_0t lab=xp}
C {lab_pin.sym} 380 -770 0 0 {name=lCp1_0b lab=sp1}
T {250 fF segment unit} 395 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 -800 0 0 {name=Cp1_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -830 0 0 {name=lCp1_1t lab=xp}
C {lab_pin.sym} 520 -770 0 0 {name=lCp1_1b lab=sp1}
T {250 fF segment unit} 535 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 660 -800 0 0 {name=Cp2_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -830 0 0 {name=lCp2_0t lab=xp}
C {lab_pin.sym} 660 -770 0 0 {name=lCp2_0b lab=sp2}
T {250 fF segment unit} 675 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -800 0 0 {name=Cp2_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -830 0 0 {name=lCp2_1t lab=xp}
C {lab_pin.sym} 800 -770 0 0 {name=lCp2_1b lab=sp2}
T {250 fF segment unit} 815 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 940 -800 0 0 {name=Cp3a_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -830 0 0 {name=lCp3a_0t lab=xp}
C {lab_pin.sym} 940 -770 0 0 {name=lCp3a_0b lab=sp3a}
T {250 fF segment unit} 955 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -800 0 0 {name=Cp3b_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -830 0 0 {name=lCp3b_0t lab=xp}
C {lab_pin.sym} 1080 -770 0 0 {name=lCp3b_0b lab=sp3b}
T {250 fF segment unit} 1095 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1220 -800 0 0 {name=Cfp_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=lCfp_0t lab=xp}
C {lab_pin.sym} 1220 -770 0 0 {name=lCfp_0b lab=fp}
T {250 fF Cf unit} 1235 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -800 0 0 {name=Cfp_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -830 0 0 {name=lCfp_1t lab=xp}
C {lab_pin.sym} 1360 -770 0 0 {name=lCfp_1b lab=fp}
T {250 fF Cf unit} 1375 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -800 0 0 {name=Cfp_2 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -830 0 0 {name=lCfp_2t lab=xp}
C {lab_pin.sym} 1500 -770 0 0 {name=lCfp_2b lab=fp}
T {250 fF Cf unit} 1515 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -800 0 0 {name=Cfp_3 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -830 0 0 {name=lCfp_3t lab=xp}
C {lab_pin.sym} 1640 -770 0 0 {name=lCfp_3b lab=fp}
T {250 fF Cf unit} 1655 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 -580 0 0 {name=Cn0_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -610 0 0 {name=lCn0_0t lab=xn}
C {lab_pin.sym} 100 -550 0 0 {name=lCn0_0b lab=sn0}
T {250 fF segment unit} 115 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 -580 0 0 {name=Cn0_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -610 0 0 {name=lCn0_1t lab=xn}
C {lab_pin.sym} 240 -550 0 0 {name=lCn0_1b lab=sn0}
T {250 fF segment unit} 255 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 -580 0 0 {name=Cn1_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -610 0 0 {name=lCn1_0t lab=xn}
C {lab_pin.sym} 380 -550 0 0 {name=lCn1_0b lab=sn1}
T {250 fF segment unit} 395 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 -580 0 0 {name=Cn1_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -610 0 0 {name=lCn1_1t lab=xn}
C {lab_pin.sym} 520 -550 0 0 {name=lCn1_1b lab=sn1}
T {250 fF segment unit} 535 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 660 -580 0 0 {name=Cn2_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -610 0 0 {name=lCn2_0t lab=xn}
C {lab_pin.sym} 660 -550 0 0 {name=lCn2_0b lab=sn2}
T {250 fF segment unit} 675 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -580 0 0 {name=Cn2_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -610 0 0 {name=lCn2_1t lab=xn}
C {lab_pin.sym} 800 -550 0 0 {name=lCn2_1b lab=sn2}
T {250 fF segment unit} 815 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 940 -580 0 0 {name=Cn3a_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -610 0 0 {name=lCn3a_0t lab=xn}
C {lab_pin.sym} 940 -550 0 0 {name=lCn3a_0b lab=sn3a}
T {250 fF segment unit} 955 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -580 0 0 {name=Cn3b_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -610 0 0 {name=lCn3b_0t lab=xn}
C {lab_pin.sym} 1080 -550 0 0 {name=lCn3b_0b lab=sn3b}
T {250 fF segment unit} 1095 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1220 -580 0 0 {name=Cfn_0 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -610 0 0 {name=lCfn_0t lab=xn}
C {lab_pin.sym} 1220 -550 0 0 {name=lCfn_0b lab=fn}
T {250 fF Cf unit} 1235 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -580 0 0 {name=Cfn_1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -610 0 0 {name=lCfn_1t lab=xn}
C {lab_pin.sym} 1360 -550 0 0 {name=lCfn_1b lab=fn}
T {250 fF Cf unit} 1375 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -580 0 0 {name=Cfn_2 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -610 0 0 {name=lCfn_2t lab=xn}
C {lab_pin.sym} 1500 -550 0 0 {name=lCfn_2b lab=fn}
T {250 fF Cf unit} 1515 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -580 0 0 {name=Cfn_3 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -610 0 0 {name=lCfn_3t lab=xn}
C {lab_pin.sym} 1640 -550 0 0 {name=lCfn_3b lab=fn}
T {250 fF Cf unit} 1655 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 -300 0 0 {name=Cw_xp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=lwxpt lab=xp}
C {lab_pin.sym} 100 -270 0 0 {name=lwxpb lab=vss}
T {summing node wiring} 115 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 -300 0 0 {name=Cw_xn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=lwxnt lab=xn}
C {lab_pin.sym} 300 -270 0 0 {name=lwxnb lab=vss}
T {summing node wiring} 315 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 -300 0 0 {name=Cw_fp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=lwfpt lab=fp}
C {lab_pin.sym} 500 -270 0 0 {name=lwfpb lab=vss}
T {Cf plate wiring} 515 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 -300 0 0 {name=Cw_fn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=lwfnt lab=fn}
C {lab_pin.sym} 700 -270 0 0 {name=lwfnb lab=vss}
T {Cf plate wiring} 715 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 -300 0 0 {name=Cw_sp0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=lwsp0t lab=sp0}
C {lab_pin.sym} 900 -270 0 0 {name=lwsp0b lab=vss}
T {bottom plate to substrate} 915 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=Cw_sp1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=lwsp1t lab=sp1}
C {lab_pin.sym} 1100 -270 0 0 {name=lwsp1b lab=vss}
T {bottom plate to substrate} 1115 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=Cw_sp2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=lwsp2t lab=sp2}
C {lab_pin.sym} 1300 -270 0 0 {name=lwsp2b lab=vss}
T {bottom plate to substrate} 1315 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 -140 0 0 {name=Cw_sp3a model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 -170 0 0 {name=lwsp3at lab=sp3a}
C {lab_pin.sym} 100 -110 0 0 {name=lwsp3ab lab=vss}
T {bottom plate to substrate} 115 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 -140 0 0 {name=Cw_sp3b model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -170 0 0 {name=lwsp3bt lab=sp3b}
C {lab_pin.sym} 300 -110 0 0 {name=lwsp3bb lab=vss}
T {bottom plate to substrate} 315 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 -140 0 0 {name=Cw_sn0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -170 0 0 {name=lwsn0t lab=sn0}
C {lab_pin.sym} 500 -110 0 0 {name=lwsn0b lab=vss}
T {bottom plate to substrate} 515 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 -140 0 0 {name=Cw_sn1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -170 0 0 {name=lwsn1t lab=sn1}
C {lab_pin.sym} 700 -110 0 0 {name=lwsn1b lab=vss}
T {bottom plate to substrate} 715 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 -140 0 0 {name=Cw_sn2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -170 0 0 {name=lwsn2t lab=sn2}
C {lab_pin.sym} 900 -110 0 0 {name=lwsn2b lab=vss}
T {bottom plate to substrate} 915 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -140 0 0 {name=Cw_sn3a model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -170 0 0 {name=lwsn3at lab=sn3a}
C {lab_pin.sym} 1100 -110 0 0 {name=lwsn3ab lab=vss}
T {bottom plate to substrate} 1115 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -140 0 0 {name=Cw_sn3b model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 0 {name=lwsn3bt lab=sn3b}
C {lab_pin.sym} 1300 -110 0 0 {name=lwsn3bb lab=vss}
T {bottom plate to substrate} 1315 -100 0 0 0.15 0.15 {}
C {iopin.sym} -100 -800 0 0 {name=p0 lab=sp0}
C {iopin.sym} -100 -780 0 0 {name=p1 lab=sp1}
C {iopin.sym} -100 -760 0 0 {name=p2 lab=sp2}
C {iopin.sym} -100 -740 0 0 {name=p3 lab=sp3a}
C {iopin.sym} -100 -720 0 0 {name=p4 lab=sp3b}
C {iopin.sym} -100 -700 0 0 {name=p5 lab=xp}
C {iopin.sym} -100 -680 0 0 {name=p6 lab=fp}
C {iopin.sym} -100 -660 0 0 {name=p7 lab=sn0}
C {iopin.sym} -100 -640 0 0 {name=p8 lab=sn1}
C {iopin.sym} -100 -620 0 0 {name=p9 lab=sn2}
C {iopin.sym} -100 -600 0 0 {name=p10 lab=sn3a}
C {iopin.sym} -100 -580 0 0 {name=p11 lab=sn3b}
C {iopin.sym} -100 -560 0 0 {name=p12 lab=xn}
C {iopin.sym} -100 -540 0 0 {name=p13 lab=fn}
C {iopin.sym} -100 -520 0 0 {name=p14 lab=vss}
