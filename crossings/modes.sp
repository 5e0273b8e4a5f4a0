* mobshift mode change
.include $ROOT/spice/mobshift.spice
.include $ROOT/benches/lib/backend.spice
.include $ROOT/benches/lib/sources.spice
.include $ROOT/crossings/modes_input.inc
.csparam tstop={tstop}
.option method=gear

* supply, references and bias
vsupply vdd 0 pwl(0 0 2n {vdd})
xrefs vrefp vrefn vcm bench_references
ibias_src 0 ibias 20u
rbias ibias 0 1meg

* input through the source impedance
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* master clock and rate pin from the generated schedule, reset
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {treset} 0 {treset+0.1n} {vdd})
rrst rst_src rst_n 50

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk rst_n fast voutp voutn code0 code1 phi2 phi2e mobshift
xnext vdd 0 voutp voutn phi2 phi2e topp topn backend_sampler

.control
set num_threads=1
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(topp) v(topn) v(xnext.botp) v(xnext.botn) v(code0) v(code1) v(phi2e)
tran 0.5n $&tstop 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(topp) v(topn) v(xnext.botp) v(xnext.botn) v(code0) v(code1) v(phi2e)
.endc
.end
