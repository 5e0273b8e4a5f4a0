* comparator offset by bisection
.include $ROOT/benches/lib/sources.spice
.param tm=6.25n
.param first={2*tm}
.param level=0.2
.param tstop={first+3.5*tm}
.csparam tm={tm}
.csparam tstop={tstop}
.csparam vdd={vdd}

* supply, references and the amplifier's input common mode
vsupply vdd 0 {vdd}
xrefs vrefp vrefn vcm bench_references
vcmi_src vcmi 0 0.35

* held input, moved between runs
vsrcp srcp 0 {0.6+level/2}
vsrcn srcn 0 {0.6-level/2}
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* one sampling phase at 20 MS/s, DAC lines idle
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
save v(vinp) v(vinn) v(strobe) v(cmp2)
let half = vdd / 2
let low = 0.168
let high = 0.232
let step = 0

* Halve the bracket six times, one decision from the operating point each.
* A sentinel before each measure shows a failed one, because ngspice keeps the old value.
while step < 6
  let level = (low + high) / 2
  let plus = 0.6 + level / 2
  let minus = 0.6 - level / 2
  alter vsrcp dc = $&plus
  alter vsrcn dc = $&minus
  tran 0.5n $&tstop 0 0.5n
  let strobe_at = -1
  let vinp_at = -1
  let vinn_at = -1
  let decision = -1
  meas tran strobe_at when v(strobe)=$&half rise=1
  let read_at = strobe_at + tm
  meas tran vinp_at find v(vinp) at=$&strobe_at
  meas tran vinn_at find v(vinn) at=$&strobe_at
  let vin = vinp_at - vinn_at
  meas tran decision find v(cmp2) at=$&read_at
  if strobe_at < 0 or decision < 0 or vinp_at < 0 or vinn_at < 0
    echo "probe failed at level $&level"
  else
    echo "probe $&level $&vin $&decision"
  end
  if decision > half
    let high = level
  else
    let low = level
  end
  let step = step + 1
end
.endc
.end
