* mobshift stage bench
.include $ROOT/spice/mobshift.spice
.include $ROOT/benches/lib/backend.spice
.include $ROOT/benches/lib/sources.spice
.param tm={1/(8*msps*1e6)}
.include $ROOT/benches/stage_input.inc
.csparam tm={tm}
.csparam tstop={tstop}
.csparam vdd={vdd}
* vntol 0.5 uV: with the default 1 uV the run at tt and 20 MS/s stopped with
* "timestep too small" while the three comparators regenerated
.option method=gear klu vntol=0.5u

* supply, references and bias
vsupply vdd 0 pwl(0 0 2n {vdd})
xrefs vrefp vrefn vcm bench_references
ibias_src 0 ibias 20u
rbias ibias 0 1meg

* input through the source impedance
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* master clock, reset and rate pin
vclk clk_src 0 pulse(0 {vdd} {0.5*tm} 0.1n 0.1n {0.5*tm-0.1n} {tm})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {treset} 0 {treset+0.1n} {vdd})
rrst rst_src rst_n 50
vfast fast 0 {msps > 10 ? vdd : 0}

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk rst_n fast voutp voutn code0 code1 phi2 phi2e mobshift
xnext vdd 0 voutp voutn phi2 phi2e topp topn backend_sampler

.control
set num_threads=1
save v(vinp) v(vinn) v(voutp) v(voutn) v(topp) v(topn) v(xnext.botp) v(xnext.botn) v(code0) v(code1) v(phi2e) i(vsupply) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.vcmi) v(xdut.xcore.xdac.top_gate) v(xdut.strobe) v(xdut.xcore.xamp.tail)
tran 0.5n $&tstop 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata stage.dat v(vinp) v(vinn) v(voutp) v(voutn) v(topp) v(topn) v(xnext.botp) v(xnext.botn) v(code0) v(code1) v(phi2e) i(vsupply) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.vcmi) v(xdut.xcore.xdac.top_gate) v(xdut.strobe) v(xdut.xcore.xamp.tail)
.endc
.end
