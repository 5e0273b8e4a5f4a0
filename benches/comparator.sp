* comparator threshold bench
.include $ROOT/benches/lib/sources.spice
.param tm=6.25n
.param first={2*tm}
.param decisions=9
.param vcenter=0.2
.param stride0=16m
.param tstop={first+(decisions-1)*8*tm+3.5*tm}
.csparam tstop={tstop}

* supply, references and the amplifier's input common mode
vsupply vdd 0 {vdd}
xrefs vrefp vrefn vcm bench_references
vcmi_src vcmi 0 0.35

* bisection on the trial input
* The bench steers its own source from the +Vref/2 decision. In a window 2.5T after each
* strobe, while phi1 is low, the trial input ramps by one stride, down after a fired
* decision and up otherwise, and the stride halves every conversion.
vwindow window 0 pulse(0 1 {first+4.5*tm} 1n 1n {tm-1n} {8*tm})
btrial 0 trial i=1n*v(window)*stride0/tm*pow(0.5, floor((time-first)/(8*tm)))*(1-2*v(cmp2)/vdd)
ctrial trial 0 1n

* hold the centre through the operating point
vcenter center 0 {vcenter}
rtrial trial center 1g

* trial input through the source impedance
bsrcp srcp 0 v=0.6+v(trial)/2
bsrcn srcn 0 v=0.6-v(trial)/2
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* sampling phases at 20 MS/s, DAC lines idle
vphi1 phi1 0 pulse(0 {vdd} {first} 0.1n 0.1n {2.5*tm-0.1n} {8*tm})
vphi1e phi1e 0 pulse(0 {vdd} {first} 0.1n 0.1n {2*tm-0.1n} {8*tm})
vphi2 phi2 0 pulse(0 {vdd} {first+3*tm} 0.1n 0.1n {4.5*tm-0.1n} {8*tm})
vidle idle 0 0

* the pin network and its loads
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
save v(vinp) v(vinn) v(strobe) v(cmp2) v(taph) v(tapl)

* keep the 0.5 ns step, since 1 ns moved the ff_cold trip point by one final stride
tran 0.5n $&tstop 0 0.5n

* show once that the kit computed junction areas
let junction_as = @n.xcmp2.xm1.nsg13_lv_nmos[as]
let junction_ad = @n.xcmp2.xm1.nsg13_lv_nmos[ad]
let junction_ps = @n.xcmp2.xm1.nsg13_lv_nmos[ps]
let junction_pd = @n.xcmp2.xm1.nsg13_lv_nmos[pd]
echo "junction areas of xcmp2.xm1: as $&junction_as ad $&junction_ad ps $&junction_ps pd $&junction_pd"

set wr_singlescale
set wr_vecnames
wrdata comparator.dat v(vinp) v(vinn) v(strobe) v(cmp2) v(taph) v(tapl)
.endc
.end
