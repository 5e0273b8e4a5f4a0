* mobshift stage top

.subckt mobshift vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n fast voutp voutn code0 code1 phi2 phi2e
xcore vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n fast voutp voutn code0 code1 phi2 phi2e
+ cmp0 cmp1 cmp2 strobe mobshift_core

* quarter decision at -Vref/2, 0 and +Vref/2
xladder vss vrefp vrefn taph tapm tapl threshold_ladder
xcmp0 vdd vss strobe vinp vinn tapl taph cmp0 comparator
xcmp1 vdd vss strobe vinp vinn tapm tapm cmp1 comparator
xcmp2 vdd vss strobe vinp vinn taph tapl cmp2 comparator
.ends mobshift

* everything but the comparators, so that benches can move the thresholds
.subckt mobshift_core vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n fast voutp voutn code0 code1 phi2 phi2e
+ cmp0 cmp1 cmp2 strobe

* phases, capture and DAC decode
xclock vdd vss clk rst_n cmp0 cmp1 cmp2 phi1_reg phi1e_reg phi2_reg phi2e dacp0 dacp1 dacp2 dacn0 dacn1 dacn2 code0 code1 clockgen

* phase line drivers, about 30 to 60 um of switch-driver gates on each line
xbuf_phi1 phi1 phi1_reg vdd vss sg13g2_buf_8
xbuf_phi1e phi1e phi1e_reg vdd vss sg13g2_buf_8
xbuf_phi2 phi2 phi2_reg vdd vss sg13g2_buf_8

* input sampling
xtrackp vdd vss phi1 vinp sp0 sp1 sp2 sp3a sp3b bootstrap_switch
xtrackn vdd vss phi1 vinn sn0 sn1 sn2 sn3a sn3b bootstrap_switch
xcaps sp0 sp1 sp2 sp3a sp3b xp fp sn0 sn1 sn2 sn3a sn3b xn fn vss cap_array
xdac vdd vss phi1e phi2 dacp0 dacp1 dacp2 dacn0 dacn1 dacn2 vrefp vrefn vcm vcmi
+ sp0 sp1 sp2 sp3a sp3b sn0 sn1 sn2 sn3a sn3b xp xn fp fn voutp voutn strobe dac_switches

* residue amplifier, xp on the inverting input
xamp vdd vss ibias fast phi1e phi2 xn xp voutp voutn vcm vcmi amplifier
.ends mobshift_core
