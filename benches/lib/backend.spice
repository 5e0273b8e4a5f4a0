* next-stage bottom-plate sampler

.subckt backend_sampler vdd vss voutp voutn phi2 phi2e topp topn

* input common mode of the next stage's amplifier
vcmn vcmn vss 0.35

* local buffer, so that phi2e sees one small gate
xpne phi2eb phi2e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xppe phi2eb phi2e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqne phi2ed phi2eb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xqpe phi2ed phi2eb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1

* track in phi2 through the stage's own bootstrapped switch
xtrackp vdd vss phi2 voutp botp botp1 botp2 botp3a botp3b bootstrap_switch
xtrackn vdd vss phi2 voutn botn botn1 botn2 botn3a botn3b bootstrap_switch

* top plates at the next stage's input common mode until phi2e falls
xsnp topp phi2ed vcmn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xsnn topn phi2ed vcmn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1

* 1 pF per side in the same segments as this stage
xcp0 topp botp cap_cmim w=12.86e-6 l=12.86e-6 m=1
xcp1 topp botp1 cap_cmim w=12.86e-6 l=12.86e-6 m=1
xcp2 topp botp2 cap_cmim w=12.86e-6 l=12.86e-6 m=1
xcp3a topp botp3a cap_cmim w=9.09e-6 l=9.09e-6 m=1
xcp3b topp botp3b cap_cmim w=9.09e-6 l=9.09e-6 m=1
xcn0 topn botn cap_cmim w=12.86e-6 l=12.86e-6 m=1
xcn1 topn botn1 cap_cmim w=12.86e-6 l=12.86e-6 m=1
xcn2 topn botn2 cap_cmim w=12.86e-6 l=12.86e-6 m=1
xcn3a topn botn3a cap_cmim w=9.09e-6 l=9.09e-6 m=1
xcn3b topn botn3b cap_cmim w=9.09e-6 l=9.09e-6 m=1

* wiring
xwp topp vss cparasitic C=20f
xwn topn vss cparasitic C=20f
xwbp botp vss cparasitic C=10f
xwbn botn vss cparasitic C=10f

.ends backend_sampler
