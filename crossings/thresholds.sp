* comparator thresholds at all three taps
.include $ROOT/benches/lib/sources.spice
.param tm=6.25n
.param first={2*tm}
.param decisions=26
.param span={decisions*8*tm}
.param lead=0.0155
.param rise={decisions*1m}
.param tstop={first+(3*decisions+0.5)*8*tm}
.csparam tstop={tstop}

* supply, references and the amplifier's input common mode
vsupply vdd 0 {vdd}
xrefs vrefp vrefn vcm bench_references
vcmi_src vcmi 0 0.35

* one slow ramp through each threshold at 1 mV a decision, starting 15.5 mV below it
vsrcp srcp 0 pwl(0 {0.6+(-0.2-lead)/2} {first} {0.6+(-0.2-lead)/2}
+ {first+span} {0.6+(-0.2-lead+rise)/2} {first+span+0.2n} {0.6+(-lead)/2}
+ {first+2*span} {0.6+(-lead+rise)/2} {first+2*span+0.2n} {0.6+(0.2-lead)/2}
+ {first+3*span} {0.6+(0.2-lead+rise)/2})
vsrcn srcn 0 pwl(0 {0.6-(-0.2-lead)/2} {first} {0.6-(-0.2-lead)/2}
+ {first+span} {0.6-(-0.2-lead+rise)/2} {first+span+0.2n} {0.6-(-lead)/2}
+ {first+2*span} {0.6-(-lead+rise)/2} {first+2*span+0.2n} {0.6-(0.2-lead)/2}
+ {first+3*span} {0.6-(0.2-lead+rise)/2})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* sampling phases at 20 MS/s, DAC lines idle
vphi1 phi1 0 pulse(0 {vdd} {first} 0.1n 0.1n {2.5*tm-0.1n} {8*tm})
vphi1e phi1e 0 pulse(0 {vdd} {first} 0.1n 0.1n {2*tm-0.1n} {8*tm})
vphi2 phi2 0 pulse(0 {vdd} {first+3*tm} 0.1n 0.1n {4.5*tm-0.1n} {8*tm})
vidle idle 0 0

* the pin network and its loads, as in the comparator bench
xtrackp vdd 0 phi1 vinp sp0 sp1 sp2 sp3a sp3b bootstrap_switch
xtrackn vdd 0 phi1 vinn sn0 sn1 sn2 sn3a sn3b bootstrap_switch
xcaps sp0 sp1 sp2 sp3a sp3b xp fp sn0 sn1 sn2 sn3a sn3b xn fn 0 cap_array
xdac vdd 0 phi1e phi2 idle idle idle idle idle idle vrefp vrefn vcm vcmi
+ sp0 sp1 sp2 sp3a sp3b sn0 sn1 sn2 sn3a sn3b xp xn fp fn outp outn strobe dac_switches
coutp outp 0 1.8p
coutn outn 0 1.8p

* three comparators on one ladder
xladder 0 vrefp vrefn taph tapm tapl threshold_ladder
xcmp0 vdd 0 strobe vinp vinn tapl taph cmp0 comparator
xcmp1 vdd 0 strobe vinp vinn tapm tapm cmp1 comparator
xcmp2 vdd 0 strobe vinp vinn taph tapl cmp2 comparator

.control
set num_threads=1
save v(vinp) v(vinn) v(strobe) v(cmp0) v(cmp1) v(cmp2)
tran 0.5n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata thresholds.dat v(vinp) v(vinn) v(strobe) v(cmp0) v(cmp1) v(cmp2)
.endc
.end
