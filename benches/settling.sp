* mobshift settling bench
.include $ROOT/spice/mobshift.spice
.include $ROOT/benches/lib/backend.spice
.include $ROOT/benches/lib/sources.spice
.param tm={1/(8*msps*1e6)}
.include $ROOT/benches/settling_input.inc
.csparam tstop={tstop}
.option klu

* supply, references and bias
vsupply vdd 0 pwl(0 0 2n {vdd})
xrefs vrefp vrefn vcm bench_references
ibias_src 0 ibias 20u
rbias ibias 0 1meg

* input through the source impedance
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* stretched master clock, reset and rate pin
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {treset} 0 {treset+0.1n} {vdd})
rrst rst_src rst_n 50
vfast fast 0 {msps > 10 ? vdd : 0}

* thresholds skewed by the bench, each tap behind 2 kohm and 2 pF like the ladder
rtp0 refp0_src tp0 2k
rtn0 refn0_src tn0 2k
rtp1 refp1_src tp1 2k
rtn1 refn1_src tn1 2k
rtp2 refp2_src tp2 2k
rtn2 refn2_src tn2 2k
ctp0 tp0 0 2p
ctn0 tn0 0 2p
ctp1 tp1 0 2p
ctn1 tn1 0 2p
ctp2 tp2 0 2p
ctn2 tn2 0 2p

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk rst_n fast voutp voutn code0 code1 phi2 phi2e
+ cmp0 cmp1 cmp2 strobe mobshift_core
xcmp0 vdd 0 strobe vinp vinn tp0 tn0 cmp0 comparator
xcmp1 vdd 0 strobe vinp vinn tp1 tn1 cmp1 comparator
xcmp2 vdd 0 strobe vinp vinn tp2 tn2 cmp2 comparator
xnext vdd 0 voutp voutn phi2 phi2e topp topn backend_sampler

.control
set num_threads=1
save v(clk) v(voutp) v(voutn) v(vinp) v(vinn) v(code0) v(code1) v(phi2e) v(topp) v(topn) v(xnext.botp) v(xnext.botn)
tran 0.5n $&tstop 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(clk) v(voutp) v(voutn) v(vinp) v(vinn) v(code0) v(code1) v(phi2e) v(topp) v(topn) v(xnext.botp) v(xnext.botn)
.endc
.end
