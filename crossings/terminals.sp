* mobshift terminal voltages at full scale
.include $ROOT/spice/mobshift.spice
.include $ROOT/benches/lib/backend.spice
.include $ROOT/benches/lib/sources.spice
.param tm={1/(8*msps*1e6)}
.param treset={4*tm}
.param tstop={38.5*tm}
.csparam tstop={tstop}
.option method=gear

* supply, references and bias
vsupply vdd 0 pwl(0 0 2n {vdd})
xrefs vrefp vrefn vcm bench_references
ibias_src 0 ibias 20u
rbias ibias 0 1meg

* two conversions at +0.4 V, then two at -0.4 V
vsrcp srcp 0 pwl(0 0.8 {16.5*tm} 0.8 {16.5*tm+0.2n} 0.4)
vsrcn srcn 0 pwl(0 0.4 {16.5*tm} 0.4 {16.5*tm+0.2n} 0.8)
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
tran 0.5n $&tstop 0 0.5n uic
write terminals.raw
.endc
.end
