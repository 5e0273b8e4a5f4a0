* mobshift start-up bench
.include $ROOT/spice/mobshift.spice
.include $ROOT/benches/lib/backend.spice
.include $ROOT/benches/lib/sources.spice
.param tm={1/(8*msps*1e6)}
.param conversions=12
.param tstop={(16.5+8*conversions+2)*tm}
.param level=0.13
.csparam tstop={tstop}
.option klu

* supply ramp from 0 V over the reset time
vsupply vdd 0 pwl(0 0 {16*tm} {vdd})
xrefs vrefp vrefn vcm bench_references
ibias_src 0 ibias 20u
rbias ibias 0 1meg

* fixed input
vsrcp srcp 0 {0.6+level/2}
vsrcn srcn 0 {0.6-level/2}
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* master clock running from the start
vclk clk_src 0 pulse(0 {vdd} {0.5*tm} 0.1n 0.1n {0.5*tm-0.1n} {tm})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {16*tm} 0 {16*tm+0.1n} {vdd})
rrst rst_src rst_n 50
vfast fast 0 {msps > 10 ? vdd : 0}

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk rst_n fast voutp voutn code0 code1 phi2 phi2e mobshift
xnext vdd 0 voutp voutn phi2 phi2e topp topn backend_sampler

.control
set num_threads=1
save v(vinp) v(vinn) v(voutp) v(voutn) v(topp) v(topn) v(xnext.botp) v(xnext.botn) v(code0) v(code1) v(phi2e) i(vsupply)
tran 0.5n $&tstop 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vinp) v(vinn) v(voutp) v(voutn) v(topp) v(topn) v(xnext.botp) v(xnext.botn) v(code0) v(code1) v(phi2e) i(vsupply)
.endc
.end
