* next-stage bottom-plate sampler

.subckt backend_sampler vdd vss vcm voutp voutn phi2 phi2e topp topn

* local clock buffers, so that the stage's phase outputs see one small gate
xpn2 phi2b phi2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpp2 phi2b phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqn2 phi2d phi2b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xqp2 phi2d phi2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xpne phi2eb phi2e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xppe phi2eb phi2e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqne phi2ed phi2eb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xqpe phi2ed phi2eb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1

* track: bottom plate on the residue in phi2, both switches settle 1 pF within 2 ns
xtnp botp phi2d voutp vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xtpp botp phi2b voutp vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xtnn botn phi2d voutn vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xtpn botn phi2b voutn vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1

* hold: bottom plate back to vcm
xhnp botp phi2b vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xhpp botp phi2d vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xhnn botn phi2b vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xhpn botn phi2d vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1

* top plates at vcm until phi2e falls
xsnp topp phi2ed vcm vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xspp topp phi2eb vcm vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xsnn topn phi2ed vcm vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xspn topn phi2eb vcm vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1

* 1 pF per side
xcp topp botp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcn topn botn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xwp botp vss cparasitic C=20f
xwn botn vss cparasitic C=20f

.ends backend_sampler
